library (embias_tt) {
  comment : "EMBIAS cells at tt, written by embias/liberty.py from our own ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VBN, 0);
  voltage_map (VBP, 1.2);
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt;
  lu_table_template (embias_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (embias_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (embias_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (embias_ringend) {
    area : 7.2576;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBN) {
      pg_type : pwell;
      voltage_name : VBN;
    }
    pg_pin (VBP) {
      pg_type : nwell;
      voltage_name : VBP;
    }
  }
  cell (embias_c2keeper_1) {
    area : 21.7728;
    cell_leakage_power : 194.7149;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBN) {
      pg_type : pwell;
      voltage_name : VBN;
    }
    pg_pin (VBP) {
      pg_type : nwell;
      voltage_name : VBP;
    }
    leakage_power () {
      when : "!A&!B&!Q";
      value : 200.3418;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 190.7111;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 197.3613;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 189.3972;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 224.4341;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 166.0440;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002170;
      rise_capacitance : 0.002220;
      rise_capacitance_range (0.001762, 0.002693);
      fall_capacitance : 0.002120;
      fall_capacitance_range (0.001561, 0.002684);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00159102, -0.00160102, -0.00161259, -0.00162909, -0.00164703, -0.00166209, -0.00167541");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00060298, 0.00060139, 0.00060036, 0.00059792, 0.00059711, 0.00059483, 0.00059238");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002168;
      rise_capacitance : 0.002152;
      rise_capacitance_range (0.002072, 0.002236);
      fall_capacitance : 0.002184;
      fall_capacitance_range (0.002017, 0.002345);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00168742, -0.00168881, -0.00168877, -0.00168874, -0.00168934, -0.00168953, -0.00168898");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00149625, 0.00150295, 0.00150884, 0.00152835, 0.00155864, 0.00159117, 0.00161906");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101276, 0.174508, 0.221024, 0.296955, 0.423381, 0.6337, 0.983925", \
            "0.133547, 0.206402, 0.253064, 0.329143, 0.455649, 0.665971, 1.01616", \
            "0.167036, 0.239587, 0.286297, 0.362491, 0.489151, 0.69954, 1.04978", \
            "0.224746, 0.298739, 0.345379, 0.421531, 0.548274, 0.758777, 1.10911", \
            "0.316579, 0.39582, 0.443357, 0.520496, 0.647809, 0.858667, 1.20928", \
            "0.4642, 0.556489, 0.606298, 0.685582, 0.815718, 1.02986, 1.38292", \
            "0.71116, 0.82676, 0.882928, 0.96813, 1.10435, 1.32534, 1.68693" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040607, 0.12766, 0.190327, 0.294578, 0.469945, 0.762064, 1.24909", \
            "0.040592, 0.127543, 0.190207, 0.294462, 0.469803, 0.761912, 1.24892", \
            "0.041545, 0.127494, 0.190132, 0.294572, 0.469457, 0.761721, 1.24881", \
            "0.048185, 0.129267, 0.19091, 0.294687, 0.469417, 0.761556, 1.24857", \
            "0.059704, 0.134226, 0.194484, 0.297052, 0.471087, 0.762133, 1.24901", \
            "0.075411, 0.143853, 0.200915, 0.301519, 0.474987, 0.76565, 1.25039", \
            "0.092771, 0.160369, 0.21329, 0.309752, 0.48069, 0.771389, 1.25715" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134775, 0.223968, 0.276721, 0.361543, 0.501617, 0.733568, 1.11908", \
            "0.170009, 0.25953, 0.312723, 0.397843, 0.538063, 0.770058, 1.15553", \
            "0.212967, 0.302558, 0.356108, 0.44159, 0.58209, 0.814263, 1.19985", \
            "0.303885, 0.394312, 0.448285, 0.534269, 0.675246, 0.907779, 1.2936", \
            "0.477471, 0.576074, 0.631688, 0.719162, 0.861434, 1.09499, 1.48155", \
            "0.799015, 0.915883, 0.978381, 1.07303, 1.22133, 1.45976, 1.84991", \
            "1.40591, 1.55119, 1.62548, 1.73472, 1.90108, 2.1583, 2.56413" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045843, 0.119444, 0.170771, 0.256044, 0.399291, 0.638518, 1.03746", \
            "0.045918, 0.119375, 0.170672, 0.25594, 0.399237, 0.638361, 1.03728", \
            "0.045628, 0.119389, 0.170649, 0.255929, 0.399227, 0.638359, 1.03726", \
            "0.046256, 0.119461, 0.17071, 0.255966, 0.399218, 0.638315, 1.03729", \
            "0.051919, 0.121187, 0.171199, 0.255992, 0.399236, 0.638317, 1.03729", \
            "0.058364, 0.127087, 0.176614, 0.259434, 0.400141, 0.638406, 1.03728", \
            "0.064628, 0.13385, 0.183083, 0.266239, 0.407556, 0.643286, 1.03787" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00918754, 0.0107772, 0.0114052, 0.0123159, 0.013761, 0.016127, 0.0200499", \
            "0.0091571, 0.0106527, 0.0113349, 0.0123022, 0.0137855, 0.0161692, 0.0200967", \
            "0.00941102, 0.0108308, 0.0115324, 0.0125395, 0.0140674, 0.0164854, 0.0204337", \
            "0.0101258, 0.011477, 0.0121853, 0.0132219, 0.0147989, 0.0172687, 0.021257", \
            "0.0116653, 0.0129621, 0.0136729, 0.0147306, 0.0163544, 0.0188888, 0.0229419", \
            "0.014694, 0.0159815, 0.0167089, 0.0177952, 0.019469, 0.022085, 0.0262457", \
            "0.0203156, 0.0216939, 0.0224801, 0.0236371, 0.0253989, 0.0281359, 0.0324607" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180076, 0.0232732, 0.0259642, 0.030159, 0.0369794, 0.048195, 0.0667803", \
            "0.0187518, 0.0240011, 0.0267692, 0.0310274, 0.037889, 0.0491266, 0.0677212", \
            "0.0205438, 0.0257143, 0.0285351, 0.0328583, 0.0397771, 0.0510558, 0.0696765", \
            "0.0248721, 0.030009, 0.0328697, 0.0372643, 0.0442662, 0.0556171, 0.0742905", \
            "0.0332618, 0.0388794, 0.0418796, 0.0464209, 0.0535748, 0.0650667, 0.0838538", \
            "0.0487537, 0.0554091, 0.0588348, 0.0638705, 0.0715349, 0.0834858, 0.102644", \
            "0.0776794, 0.0860007, 0.0901566, 0.096107, 0.104912, 0.118183, 0.138631" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.097016, 0.169937, 0.216492, 0.292472, 0.419017, 0.629392, 0.979681", \
            "0.127721, 0.200479, 0.247094, 0.323162, 0.449733, 0.6601, 1.01036", \
            "0.157448, 0.230067, 0.276719, 0.352864, 0.479493, 0.689951, 1.04025", \
            "0.208678, 0.28292, 0.329601, 0.405772, 0.532489, 0.742993, 1.09336", \
            "0.291766, 0.370655, 0.418225, 0.495199, 0.622473, 0.83336, 1.18401", \
            "0.426473, 0.515551, 0.565114, 0.644108, 0.773905, 0.987597, 1.34051", \
            "0.651013, 0.75835, 0.812684, 0.89618, 1.03082, 1.25039, 1.61078" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040568, 0.127526, 0.190246, 0.294672, 0.469674, 0.761489, 1.24841", \
            "0.040615, 0.127437, 0.190084, 0.294555, 0.469545, 0.761816, 1.24893", \
            "0.041689, 0.127613, 0.190214, 0.294449, 0.469771, 0.761865, 1.24886", \
            "0.046815, 0.128948, 0.19078, 0.294701, 0.46945, 0.761706, 1.24878", \
            "0.056032, 0.133644, 0.194174, 0.296665, 0.470823, 0.762129, 1.24902", \
            "0.069585, 0.142196, 0.200267, 0.301575, 0.474553, 0.764933, 1.24974", \
            "0.085933, 0.156453, 0.211359, 0.30922, 0.480984, 0.771686, 1.25738" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135171, 0.224418, 0.277314, 0.362244, 0.502378, 0.734356, 1.11984", \
            "0.165922, 0.255548, 0.308689, 0.393802, 0.534041, 0.766066, 1.15156", \
            "0.201241, 0.291152, 0.344617, 0.43001, 0.570455, 0.802607, 1.18818", \
            "0.274508, 0.366475, 0.420603, 0.506634, 0.647599, 0.880115, 1.26593", \
            "0.410218, 0.512448, 0.569342, 0.657743, 0.800727, 1.03478, 1.42167", \
            "0.659854, 0.779087, 0.84316, 0.940144, 1.0918, 1.33295, 1.72526", \
            "1.12703, 1.27148, 1.34651, 1.45752, 1.62733, 1.89061, 2.30415" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045885, 0.119385, 0.170673, 0.255963, 0.399286, 0.638441, 1.03734", \
            "0.045589, 0.119386, 0.170682, 0.255957, 0.399224, 0.638395, 1.03725", \
            "0.045773, 0.119381, 0.170656, 0.25594, 0.399228, 0.638336, 1.0373", \
            "0.047947, 0.119612, 0.170738, 0.25596, 0.399226, 0.638325, 1.0373", \
            "0.053106, 0.123213, 0.172777, 0.256505, 0.399214, 0.638391, 1.03732", \
            "0.059297, 0.130044, 0.179678, 0.262777, 0.403007, 0.639014, 1.03729", \
            "0.065139, 0.137684, 0.187706, 0.27139, 0.412972, 0.649256, 1.04226" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00827209, 0.00979057, 0.010431, 0.0113681, 0.0128428, 0.0152338, 0.0191747", \
            "0.0083039, 0.00977256, 0.0104379, 0.0114016, 0.0128984, 0.0153052, 0.0192559", \
            "0.00855144, 0.00997722, 0.0106621, 0.0116521, 0.0131746, 0.0156017, 0.0195668", \
            "0.00916346, 0.0105405, 0.0112437, 0.0122667, 0.0138278, 0.0162899, 0.0202818", \
            "0.0104754, 0.0117998, 0.0125129, 0.0135677, 0.0151813, 0.0177026, 0.0217472", \
            "0.0130524, 0.0143509, 0.0150775, 0.0161609, 0.0178297, 0.0204365, 0.0245853", \
            "0.0178522, 0.019188, 0.0199559, 0.0210929, 0.0228336, 0.0255503, 0.0298546" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186848, 0.0239613, 0.0266806, 0.030902, 0.0377427, 0.0489712, 0.0675624", \
            "0.0192337, 0.0245096, 0.0272725, 0.0315314, 0.0383994, 0.0496452, 0.0682463", \
            "0.0206231, 0.0258691, 0.0286815, 0.0329919, 0.0399023, 0.0511783, 0.0697996", \
            "0.0239822, 0.029327, 0.0322195, 0.0366242, 0.0436228, 0.0549681, 0.0736385", \
            "0.030498, 0.0363654, 0.0394784, 0.0441283, 0.0513649, 0.0629096, 0.0817294", \
            "0.0425575, 0.0493454, 0.0528793, 0.0580808, 0.0659828, 0.0781928, 0.0975683", \
            "0.0649249, 0.0731423, 0.0773313, 0.0833884, 0.0924173, 0.106081, 0.127103" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 129.9143;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBN) {
      pg_type : pwell;
      voltage_name : VBN;
    }
    pg_pin (VBP) {
      pg_type : nwell;
      voltage_name : VBP;
    }
    leakage_power () {
      when : "!A&!B&!Q";
      value : 143.1567;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 134.7135;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 152.4482;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 136.0272;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 134.8219;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 78.3184;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003986;
      rise_capacitance : 0.003983;
      rise_capacitance_range (0.003764, 0.004177);
      fall_capacitance : 0.003990;
      fall_capacitance_range (0.003793, 0.004174);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00262878, -0.00262908, -0.00263155, -0.00263549, -0.00263821, -0.00264811, -0.00267563");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00269343, 0.00269456, 0.0026907, 0.00268849, 0.00269537, 0.00267121, 0.00252635");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003584;
      rise_capacitance : 0.003582;
      rise_capacitance_range (0.003202, 0.003967);
      fall_capacitance : 0.003586;
      fall_capacitance_range (0.003175, 0.003971);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00230156, -0.00230357, -0.00230459, -0.00230384, -0.00230313, -0.0023017, -0.00229998");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00196672, 0.00196305, 0.00194994, 0.0019326, 0.00192015, 0.00187177, 0.0017065");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096062, 0.16454, 0.208216, 0.279754, 0.399052, 0.597606, 0.928213", \
            "0.12418, 0.192447, 0.236197, 0.307808, 0.427174, 0.625744, 0.956341", \
            "0.150312, 0.218648, 0.262448, 0.334148, 0.453573, 0.652215, 0.982864", \
            "0.192134, 0.262016, 0.305864, 0.377512, 0.496992, 0.695686, 1.02639", \
            "0.252876, 0.326181, 0.370061, 0.441762, 0.561293, 0.759768, 1.09033", \
            "0.336054, 0.417309, 0.461431, 0.533002, 0.652358, 0.850941, 1.1816", \
            "0.447146, 0.543203, 0.589091, 0.661103, 0.780579, 0.979449, 1.31049" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030604, 0.115704, 0.177311, 0.280061, 0.4529, 0.740806, 1.22047", \
            "0.030662, 0.115735, 0.177314, 0.279996, 0.45287, 0.74068, 1.22019", \
            "0.031829, 0.11582, 0.177302, 0.280063, 0.452826, 0.740764, 1.22049", \
            "0.036, 0.117179, 0.178065, 0.280307, 0.452892, 0.740619, 1.22002", \
            "0.044244, 0.120399, 0.180019, 0.281735, 0.453538, 0.740785, 1.22052", \
            "0.057382, 0.127429, 0.184319, 0.283971, 0.454975, 0.742292, 1.2216", \
            "0.073838, 0.141636, 0.193771, 0.288912, 0.457672, 0.743886, 1.22248" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117458, 0.179515, 0.215356, 0.272953, 0.368318, 0.526592, 0.789926", \
            "0.142031, 0.20396, 0.23984, 0.297472, 0.392853, 0.551122, 0.814438", \
            "0.165204, 0.227334, 0.263293, 0.321, 0.416441, 0.574755, 0.838094", \
            "0.202571, 0.267067, 0.303383, 0.361163, 0.456641, 0.615015, 0.878424", \
            "0.255872, 0.324542, 0.36146, 0.419726, 0.51555, 0.673877, 0.937107", \
            "0.326977, 0.403379, 0.441463, 0.500253, 0.596107, 0.75466, 1.0183", \
            "0.415732, 0.505618, 0.546537, 0.607119, 0.703832, 0.862881, 1.12694" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032671, 0.094727, 0.139271, 0.214401, 0.341807, 0.555176, 0.91128", \
            "0.03274, 0.094734, 0.139229, 0.214381, 0.341792, 0.555149, 0.911177", \
            "0.033315, 0.094894, 0.139312, 0.21443, 0.341797, 0.555148, 0.91116", \
            "0.037638, 0.097206, 0.140785, 0.215149, 0.341955, 0.55516, 0.911162", \
            "0.045094, 0.102036, 0.144509, 0.217836, 0.34377, 0.556117, 0.911417", \
            "0.056852, 0.110799, 0.150918, 0.222029, 0.346345, 0.55809, 0.913119", \
            "0.072049, 0.125377, 0.162622, 0.23002, 0.350988, 0.560662, 0.915114" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00563781, 0.0062722, 0.00637523, 0.00644722, 0.00649769, 0.00653517, 0.00656505", \
            "0.00537712, 0.00594975, 0.00607661, 0.00617544, 0.00624649, 0.00629641, 0.0063331", \
            "0.00526562, 0.00579282, 0.00593451, 0.00605611, 0.0061502, 0.0062179, 0.00626638", \
            "0.00525046, 0.00568659, 0.00583218, 0.00597272, 0.00609473, 0.00619056, 0.00626165", \
            "0.00555505, 0.00585952, 0.00599269, 0.00613588, 0.00627447, 0.00639414, 0.00648996", \
            "0.00656208, 0.00669121, 0.00679717, 0.00692696, 0.00706956, 0.00720799, 0.00732967", \
            "0.00879565, 0.00872311, 0.00880001, 0.00891561, 0.00906365, 0.00923107, 0.00940126" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127557, 0.0133974, 0.0135, 0.013575, 0.0136309, 0.0136746, 0.0137116", \
            "0.0125401, 0.0131436, 0.0132627, 0.0133535, 0.0134208, 0.0134716, 0.0135127", \
            "0.0124364, 0.0130137, 0.0131512, 0.0132627, 0.0133474, 0.0134106, 0.0134598", \
            "0.0124196, 0.0129145, 0.0130657, 0.0132014, 0.0133131, 0.0134004, 0.0134684", \
            "0.0127316, 0.0130882, 0.0132358, 0.0133836, 0.0135155, 0.0136228, 0.0137087", \
            "0.0137578, 0.013923, 0.0140488, 0.0141936, 0.0143405, 0.0144723, 0.0145822", \
            "0.0159074, 0.0158719, 0.0159776, 0.016123, 0.0162949, 0.0164749, 0.0166479" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096115, 0.164642, 0.20828, 0.279765, 0.399018, 0.597534, 0.928119", \
            "0.125363, 0.193513, 0.23725, 0.308852, 0.428168, 0.626707, 0.957281", \
            "0.154442, 0.222564, 0.266349, 0.33804, 0.457454, 0.656067, 0.986683", \
            "0.199483, 0.269006, 0.312847, 0.384456, 0.503872, 0.702549, 1.03323", \
            "0.262189, 0.335133, 0.378785, 0.450433, 0.570043, 0.768527, 1.09912", \
            "0.345409, 0.427178, 0.470692, 0.541866, 0.661076, 0.859759, 1.19056", \
            "0.454434, 0.552518, 0.597743, 0.669005, 0.788008, 0.986618, 1.31768" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030626, 0.11577, 0.177357, 0.280095, 0.452945, 0.740836, 1.22047", \
            "0.030681, 0.115714, 0.177286, 0.280044, 0.452849, 0.740765, 1.22045", \
            "0.032102, 0.115821, 0.17731, 0.28004, 0.452835, 0.74075, 1.22044", \
            "0.037549, 0.117437, 0.178205, 0.280426, 0.452835, 0.740762, 1.22049", \
            "0.047936, 0.120801, 0.180294, 0.281892, 0.454031, 0.741361, 1.22046", \
            "0.06261, 0.128695, 0.184644, 0.283963, 0.455441, 0.742841, 1.22205", \
            "0.07979, 0.144582, 0.195034, 0.289329, 0.457436, 0.744202, 1.2236" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117949, 0.180089, 0.215909, 0.273481, 0.36883, 0.527101, 0.790452", \
            "0.143998, 0.205812, 0.241669, 0.299273, 0.394624, 0.552869, 0.816178", \
            "0.171898, 0.233835, 0.269782, 0.327475, 0.422892, 0.581187, 0.844511", \
            "0.217009, 0.281187, 0.317401, 0.375138, 0.470597, 0.62895, 0.892335", \
            "0.278024, 0.346103, 0.382713, 0.440899, 0.536973, 0.695274, 0.958473", \
            "0.355913, 0.432722, 0.470059, 0.528177, 0.623709, 0.782317, 1.0464", \
            "0.452864, 0.544467, 0.5847, 0.644074, 0.739782, 0.898283, 1.16218" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032738, 0.094744, 0.139328, 0.214469, 0.341865, 0.555272, 0.911335", \
            "0.032761, 0.094753, 0.139245, 0.214388, 0.341796, 0.555152, 0.911188", \
            "0.033323, 0.094898, 0.139324, 0.214424, 0.341789, 0.555154, 0.911178", \
            "0.038848, 0.097487, 0.140971, 0.215147, 0.341922, 0.555169, 0.911184", \
            "0.048879, 0.102673, 0.144812, 0.218369, 0.344302, 0.556569, 0.911398", \
            "0.062987, 0.112678, 0.151586, 0.222157, 0.346594, 0.558861, 0.914006", \
            "0.079492, 0.129537, 0.164649, 0.230411, 0.350796, 0.560743, 0.915701" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00647853, 0.00711249, 0.00720157, 0.00725458, 0.00728605, 0.00730804, 0.00732776", \
            "0.00612283, 0.00666516, 0.00678931, 0.00688306, 0.00694473, 0.00698311, 0.00700969", \
            "0.00597173, 0.00646227, 0.00660264, 0.00672504, 0.00681758, 0.00687979, 0.00692118", \
            "0.0060072, 0.00639936, 0.00653995, 0.00667933, 0.00680178, 0.00689597, 0.00696248", \
            "0.00645611, 0.00670465, 0.00682933, 0.0069663, 0.00710139, 0.0072189, 0.00731142", \
            "0.00766421, 0.00772186, 0.00781656, 0.00793771, 0.00807396, 0.00820752, 0.00832508", \
            "0.01021, 0.0100413, 0.0101003, 0.0102007, 0.0103366, 0.0104954, 0.0106597" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012226, 0.0128679, 0.0129545, 0.0130115, 0.0130513, 0.0130826, 0.0131106", \
            "0.0119406, 0.0125076, 0.0126173, 0.0126968, 0.0127521, 0.0127921, 0.012824", \
            "0.01183, 0.0123576, 0.0124908, 0.0125982, 0.0126773, 0.0127338, 0.0127756", \
            "0.0119146, 0.0123449, 0.0124906, 0.0126249, 0.0127356, 0.0128196, 0.0128815", \
            "0.0123761, 0.0126564, 0.0127948, 0.0129381, 0.0130683, 0.013174, 0.0132561", \
            "0.0135894, 0.0136558, 0.0137691, 0.0139058, 0.0140479, 0.0141761, 0.0142805", \
            "0.0160805, 0.0159032, 0.0159827, 0.0161063, 0.0162605, 0.0164253, 0.0165836" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 139.1512;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBN) {
      pg_type : pwell;
      voltage_name : VBN;
    }
    pg_pin (VBP) {
      pg_type : nwell;
      voltage_name : VBP;
    }
    leakage_power () {
      when : "!A&!B&!Q";
      value : 141.6022;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 144.6763;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 166.0365;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 144.6763;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 166.0365;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 71.8792;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003540;
      rise_capacitance : 0.003543;
      rise_capacitance_range (0.003018, 0.004074);
      fall_capacitance : 0.003537;
      fall_capacitance_range (0.003011, 0.004071);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.00131762, -0.00132466, -0.00132433, -0.00134223, -0.00146002, -0.00154565, -0.00160476, -0.00167519, -0.00172392");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.00233857, 0.00233981, 0.00233319, 0.0023268, 0.00234131, 0.00235694, 0.00237658, 0.00241772, 0.00244582");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003752;
      rise_capacitance : 0.003774;
      rise_capacitance_range (0.003345, 0.004241);
      fall_capacitance : 0.003730;
      fall_capacitance_range (0.003223, 0.004244);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.00209439, -0.0020972, -0.00209793, -0.00209767, -0.0020956, -0.00209438, -0.00209298, -0.00209229, -0.00208933");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.00303996, 0.00304826, 0.00305053, 0.00305736, 0.003074, 0.00308113, 0.00309403, 0.00312734, 0.00315724");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060905, 0.12598, 0.169158, 0.240279, 0.359207, 0.557442, 0.887751", \
            "0.089983, 0.155081, 0.198455, 0.269757, 0.388855, 0.587065, 0.917389", \
            "0.110346, 0.176128, 0.21947, 0.290827, 0.409942, 0.608274, 0.938655", \
            "0.137583, 0.204527, 0.247994, 0.319428, 0.438496, 0.63678, 0.967171", \
            "0.166847, 0.23813, 0.281216, 0.352359, 0.471555, 0.669834, 1.00009", \
            "0.180245, 0.257262, 0.300032, 0.370736, 0.489514, 0.687763, 1.01795", \
            "0.185496, 0.268653, 0.311364, 0.381744, 0.500119, 0.697878, 1.02808", \
            "0.182297, 0.277335, 0.320987, 0.390854, 0.508702, 0.706003, 1.03552", \
            "0.168211, 0.273771, 0.31958, 0.389453, 0.506923, 0.704012, 1.03313" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024358, 0.112382, 0.174419, 0.2775, 0.450334, 0.738379, 1.21822", \
            "0.025182, 0.112191, 0.174398, 0.277597, 0.449985, 0.738151, 1.21828", \
            "0.02761, 0.11285, 0.174551, 0.277484, 0.450235, 0.738308, 1.2182", \
            "0.03351, 0.114173, 0.175496, 0.27822, 0.450405, 0.738252, 1.21827", \
            "0.045579, 0.117803, 0.177409, 0.279331, 0.451458, 0.739042, 1.2185", \
            "0.056442, 0.123147, 0.18021, 0.280564, 0.45251, 0.739371, 1.2185", \
            "0.065964, 0.129604, 0.183991, 0.282635, 0.453135, 0.740123, 1.21949", \
            "0.081895, 0.143996, 0.193544, 0.287684, 0.456029, 0.742326, 1.22083", \
            "0.094895, 0.158757, 0.204683, 0.294071, 0.459509, 0.744137, 1.22209" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.070146, 0.125534, 0.160186, 0.216992, 0.31181, 0.469634, 0.7325", \
            "0.097476, 0.153119, 0.187897, 0.244803, 0.339677, 0.49754, 0.760437", \
            "0.116761, 0.173879, 0.208726, 0.265653, 0.360555, 0.518437, 0.781358", \
            "0.14141, 0.200628, 0.235912, 0.293346, 0.388164, 0.545964, 0.808851", \
            "0.165844, 0.230263, 0.265538, 0.322603, 0.417747, 0.576039, 0.838671", \
            "0.174948, 0.245128, 0.280686, 0.337519, 0.432176, 0.590028, 0.853227", \
            "0.176034, 0.252008, 0.288154, 0.344955, 0.439323, 0.596711, 0.859486", \
            "0.165031, 0.251415, 0.28948, 0.346712, 0.440819, 0.597834, 0.859882", \
            "0.143527, 0.238918, 0.279469, 0.337758, 0.431869, 0.588831, 0.85072" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023656, 0.087778, 0.133444, 0.209689, 0.337818, 0.551538, 0.907761", \
            "0.024318, 0.087781, 0.133408, 0.209624, 0.337731, 0.551415, 0.907576", \
            "0.027107, 0.088907, 0.133894, 0.209712, 0.337722, 0.551391, 0.907542", \
            "0.03301, 0.091678, 0.136221, 0.211261, 0.338501, 0.551436, 0.907537", \
            "0.045024, 0.097408, 0.139652, 0.213613, 0.340567, 0.553144, 0.908368", \
            "0.055895, 0.104562, 0.144488, 0.216278, 0.341888, 0.554522, 0.909488", \
            "0.065421, 0.112377, 0.149906, 0.219676, 0.343776, 0.555594, 0.910522", \
            "0.080954, 0.127652, 0.161757, 0.227262, 0.348269, 0.558348, 0.912432", \
            "0.093698, 0.142221, 0.174003, 0.23572, 0.353323, 0.561598, 0.914688" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0060421, 0.00646493, 0.00649151, 0.00649914, 0.00649712, 0.00649065, 0.00647925", \
            "0.00562325, 0.00604833, 0.00613266, 0.00619024, 0.00622194, 0.00623473, 0.00623443", \
            "0.00548306, 0.00586525, 0.00596509, 0.0060471, 0.00610345, 0.00613494, 0.00614727", \
            "0.00547606, 0.00577819, 0.00587989, 0.00597754, 0.00605859, 0.00611484, 0.0061468", \
            "0.00578324, 0.00596213, 0.00604716, 0.00614167, 0.00623515, 0.0063132, 0.00636785", \
            "0.00622524, 0.00631874, 0.00639528, 0.00647827, 0.00656525, 0.00664701, 0.00671218", \
            "0.00670303, 0.00672894, 0.00680615, 0.00689392, 0.0069731, 0.00704935, 0.00711814", \
            "0.00769797, 0.00760572, 0.00768701, 0.00780478, 0.0079218, 0.0079974, 0.0080581", \
            "0.00868029, 0.008487, 0.00856921, 0.00871061, 0.008889, 0.00902275, 0.00908568" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122423, 0.0126186, 0.0126397, 0.012648, 0.0126497, 0.0126484, 0.0126453", \
            "0.0118067, 0.0122266, 0.0122913, 0.0123322, 0.0123548, 0.0123663, 0.0123728", \
            "0.0116693, 0.012071, 0.012157, 0.0122204, 0.0122612, 0.0122854, 0.0123014", \
            "0.0116863, 0.0120232, 0.0121214, 0.0122058, 0.0122686, 0.0123106, 0.0123406", \
            "0.0121073, 0.0122676, 0.0123532, 0.0124398, 0.0125182, 0.0125795, 0.0126263", \
            "0.0126619, 0.0127093, 0.0127718, 0.0128374, 0.0128999, 0.0129611, 0.0130154", \
            "0.013235, 0.0132061, 0.0132656, 0.0133288, 0.0133765, 0.0134162, 0.0134662", \
            "0.0143723, 0.0142137, 0.0142777, 0.0143648, 0.014446, 0.0144802, 0.0144901", \
            "0.0154714, 0.0152047, 0.0152727, 0.015383, 0.015516, 0.0156135, 0.0156273" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060477, 0.125204, 0.168286, 0.239329, 0.358207, 0.556408, 0.886692", \
            "0.089217, 0.154136, 0.197436, 0.268663, 0.387656, 0.585894, 0.916207", \
            "0.109268, 0.17489, 0.218208, 0.289491, 0.408591, 0.606805, 0.937115", \
            "0.136093, 0.202909, 0.246327, 0.317725, 0.436746, 0.635044, 0.965385", \
            "0.164778, 0.235826, 0.278859, 0.35002, 0.469161, 0.667427, 0.997665", \
            "0.177738, 0.254378, 0.297148, 0.367908, 0.486667, 0.68482, 1.01504", \
            "0.182626, 0.265338, 0.308092, 0.378522, 0.496922, 0.694666, 1.02482", \
            "0.178805, 0.273325, 0.316954, 0.386923, 0.504908, 0.702257, 1.03172", \
            "0.164305, 0.269237, 0.314949, 0.384929, 0.502556, 0.69978, 1.02902" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024381, 0.112391, 0.174449, 0.277473, 0.45038, 0.738384, 1.21816", \
            "0.025203, 0.112385, 0.174379, 0.2775, 0.45027, 0.738338, 1.21823", \
            "0.027547, 0.112722, 0.17461, 0.2776, 0.450002, 0.738126, 1.21825", \
            "0.033208, 0.114118, 0.175532, 0.277997, 0.450606, 0.73824, 1.21788", \
            "0.04494, 0.117444, 0.177141, 0.279302, 0.451401, 0.73902, 1.21847", \
            "0.055452, 0.122647, 0.179995, 0.280577, 0.452112, 0.739293, 1.21832", \
            "0.064653, 0.129094, 0.183691, 0.282484, 0.453023, 0.740121, 1.21959", \
            "0.080012, 0.143037, 0.192988, 0.28731, 0.456146, 0.741822, 1.22037", \
            "0.092781, 0.157345, 0.203568, 0.293492, 0.459356, 0.744504, 1.22193" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069457, 0.124542, 0.159132, 0.215893, 0.310676, 0.468483, 0.731366", \
            "0.096477, 0.151931, 0.186647, 0.243498, 0.338331, 0.496163, 0.759068", \
            "0.115286, 0.172289, 0.207092, 0.263965, 0.35882, 0.516669, 0.779588", \
            "0.139396, 0.198428, 0.233668, 0.291077, 0.385879, 0.543652, 0.80653", \
            "0.163084, 0.227139, 0.262379, 0.31942, 0.414536, 0.572834, 0.835464", \
            "0.171667, 0.241324, 0.276856, 0.333692, 0.428349, 0.586177, 0.84938", \
            "0.172217, 0.247626, 0.283731, 0.340558, 0.434956, 0.592352, 0.85511", \
            "0.160432, 0.246173, 0.284117, 0.341369, 0.435578, 0.592661, 0.854743", \
            "0.138329, 0.232972, 0.27333, 0.331597, 0.425838, 0.582923, 0.844885" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023639, 0.087837, 0.133477, 0.209704, 0.337836, 0.551596, 0.907853", \
            "0.024382, 0.087822, 0.133424, 0.209611, 0.337738, 0.551398, 0.907611", \
            "0.027043, 0.088983, 0.133969, 0.209706, 0.337727, 0.551373, 0.907566", \
            "0.032658, 0.091573, 0.13618, 0.211257, 0.338521, 0.551454, 0.907549", \
            "0.044323, 0.097139, 0.139476, 0.213486, 0.340472, 0.553147, 0.908403", \
            "0.054846, 0.104146, 0.144143, 0.216148, 0.341766, 0.554468, 0.909498", \
            "0.063944, 0.111564, 0.149432, 0.219401, 0.343675, 0.555483, 0.910457", \
            "0.079359, 0.126477, 0.160877, 0.226809, 0.348077, 0.558192, 0.912357", \
            "0.091769, 0.140613, 0.172693, 0.234965, 0.352999, 0.561426, 0.914559" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00557015, 0.00589044, 0.00589113, 0.00587811, 0.00586105, 0.00584454, 0.00582694", \
            "0.00510062, 0.00546987, 0.00553438, 0.00557258, 0.00558731, 0.00558691, 0.00557736", \
            "0.004938, 0.00528241, 0.00536658, 0.00543174, 0.00547179, 0.00548935, 0.0054911", \
            "0.00492452, 0.00518819, 0.00527856, 0.00536272, 0.00542919, 0.00547142, 0.00549147", \
            "0.00526938, 0.00538387, 0.00545278, 0.00553593, 0.00561681, 0.00568185, 0.00572424", \
            "0.00573739, 0.00577536, 0.00582701, 0.00588643, 0.00595804, 0.00602777, 0.00608088", \
            "0.00622253, 0.00620374, 0.00625881, 0.00631872, 0.00637441, 0.00643724, 0.00649424", \
            "0.00722926, 0.00710597, 0.00716943, 0.00726332, 0.00734826, 0.00739938, 0.00744711", \
            "0.00820749, 0.00799705, 0.00806583, 0.00819012, 0.00834236, 0.00844099, 0.00847971" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128181, 0.0130841, 0.0130824, 0.0130736, 0.0130633, 0.0130539, 0.0130451", \
            "0.0123574, 0.0127045, 0.0127482, 0.0127709, 0.0127791, 0.0127796, 0.0127774", \
            "0.0122083, 0.0125569, 0.0126248, 0.0126707, 0.0126964, 0.0127083, 0.0127138", \
            "0.01222, 0.0125013, 0.0125851, 0.0126541, 0.012702, 0.0127305, 0.0127476", \
            "0.012674, 0.0127798, 0.0128408, 0.0129066, 0.0129701, 0.0130174, 0.0130495", \
            "0.0132383, 0.0132519, 0.0132916, 0.0133271, 0.0133644, 0.0134099, 0.0134485", \
            "0.0138194, 0.0137672, 0.0138094, 0.0138459, 0.0138596, 0.0138756, 0.0139088", \
            "0.0149541, 0.0147885, 0.0148422, 0.0149127, 0.014967, 0.0149654, 0.0149496", \
            "0.0160507, 0.0157857, 0.0158466, 0.0159452, 0.0160588, 0.0161251, 0.0161021" \
          );
        }
      }
    }
  }
}
