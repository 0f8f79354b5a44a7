library (embias_tt) {
  comment : "EMBIAS cells at tt, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
    cell_leakage_power : 181.6523;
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
      value : 187.5213;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 171.1776;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 188.2389;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 169.5743;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 227.0366;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 146.3650;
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
      capacitance : 0.002726;
      rise_capacitance : 0.002821;
      rise_capacitance_range (0.002245, 0.003425);
      fall_capacitance : 0.002632;
      fall_capacitance_range (0.001860, 0.003415);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0022197, -0.00222867, -0.00224609, -0.00227542, -0.00230749, -0.0023363, -0.00235957");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00077792, 0.00077587, 0.00077398, 0.00077161, 0.00076819, 0.00076675, 0.00076394");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002746;
      rise_capacitance : 0.002710;
      rise_capacitance_range (0.002626, 0.002801);
      fall_capacitance : 0.002783;
      fall_capacitance_range (0.002550, 0.003002);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00234402, -0.00234648, -0.00234719, -0.00234737, -0.00234812, -0.00234787, -0.00234861");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00209686, 0.00210207, 0.00211019, 0.00214075, 0.00219332, 0.00225071, 0.0023026");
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
            "0.089191, 0.159168, 0.203854, 0.276943, 0.398845, 0.601667, 0.939498", \
            "0.121227, 0.190806, 0.235614, 0.308821, 0.430725, 0.633548, 0.971338", \
            "0.151443, 0.220833, 0.265659, 0.338953, 0.46096, 0.663859, 1.00167", \
            "0.196759, 0.267895, 0.312798, 0.386014, 0.508105, 0.71105, 1.04889", \
            "0.258226, 0.333974, 0.379012, 0.452767, 0.575438, 0.778481, 1.11646", \
            "0.334597, 0.423455, 0.469381, 0.543478, 0.666772, 0.871426, 1.21094", \
            "0.422036, 0.536013, 0.587181, 0.664133, 0.789579, 0.996657, 1.33957" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03291, 0.119636, 0.181937, 0.285493, 0.459141, 0.748298, 1.23087", \
            "0.03289, 0.119575, 0.181702, 0.285187, 0.459003, 0.74866, 1.23134", \
            "0.034837, 0.119685, 0.181716, 0.28512, 0.458959, 0.748577, 1.23122", \
            "0.041334, 0.121673, 0.182979, 0.285742, 0.458914, 0.748076, 1.23055", \
            "0.054212, 0.126404, 0.186116, 0.28811, 0.460862, 0.749377, 1.2311", \
            "0.074012, 0.138415, 0.193351, 0.292356, 0.464049, 0.752347, 1.23293", \
            "0.099314, 0.164224, 0.211981, 0.30312, 0.469603, 0.757125, 1.23903" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077188, 0.135769, 0.1722, 0.23165, 0.33062, 0.495179, 0.769185", \
            "0.10754, 0.166431, 0.203013, 0.262551, 0.361553, 0.526107, 0.800081", \
            "0.134827, 0.194802, 0.231479, 0.291105, 0.390172, 0.554763, 0.828759", \
            "0.177214, 0.240436, 0.278166, 0.33822, 0.437434, 0.602128, 0.876188", \
            "0.242426, 0.312468, 0.351355, 0.4133, 0.514864, 0.680841, 0.955553", \
            "0.343278, 0.427961, 0.470095, 0.535124, 0.640065, 0.811001, 1.09103", \
            "0.505125, 0.614535, 0.664121, 0.736454, 0.848955, 1.02835, 1.31854" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027247, 0.090697, 0.13545, 0.209993, 0.335173, 0.54398, 0.89207", \
            "0.02761, 0.090684, 0.135395, 0.209922, 0.33504, 0.543838, 0.891963", \
            "0.030647, 0.091237, 0.135574, 0.209932, 0.335077, 0.543871, 0.89194", \
            "0.036325, 0.094934, 0.138302, 0.211462, 0.335369, 0.54387, 0.891878", \
            "0.046198, 0.099875, 0.142477, 0.215689, 0.339212, 0.546009, 0.892107", \
            "0.05936, 0.109536, 0.149588, 0.220809, 0.344332, 0.552227, 0.897638", \
            "0.074494, 0.124877, 0.16217, 0.230096, 0.351499, 0.559396, 0.907239" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00784881, 0.0088903, 0.00920581, 0.00962188, 0.0102597, 0.0112983, 0.0130235", \
            "0.00779346, 0.00875252, 0.00912039, 0.00959086, 0.010263, 0.0113138, 0.0130376", \
            "0.00782688, 0.00871525, 0.00909975, 0.00960593, 0.0103181, 0.0113984, 0.0131377", \
            "0.00801411, 0.00880567, 0.00919043, 0.0097193, 0.0104735, 0.0115984, 0.0133702", \
            "0.00854647, 0.00920792, 0.00957641, 0.0101048, 0.0108834, 0.0120533, 0.0138735", \
            "0.00976372, 0.010244, 0.0105852, 0.0110974, 0.0118783, 0.0130733, 0.0149427", \
            "0.0122605, 0.0124936, 0.0128014, 0.0132879, 0.0140536, 0.0152569, 0.0171631" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132634, 0.015123, 0.0159674, 0.017295, 0.0194739, 0.0230785, 0.0290698", \
            "0.0134472, 0.015376, 0.0162817, 0.0176523, 0.0198563, 0.0234735, 0.0294705", \
            "0.0140192, 0.0159718, 0.0169228, 0.0183372, 0.0205748, 0.0242138, 0.0302237", \
            "0.0152624, 0.0172257, 0.0182313, 0.0197146, 0.0220159, 0.0257026, 0.031744", \
            "0.0177327, 0.0197507, 0.0208029, 0.0223635, 0.0247714, 0.028566, 0.0346928", \
            "0.0223457, 0.0245532, 0.0256864, 0.0273491, 0.029891, 0.0338622, 0.0401943", \
            "0.0307578, 0.0333767, 0.0346773, 0.036533, 0.0393, 0.043542, 0.0502102" \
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
            "0.082885, 0.152448, 0.197102, 0.270231, 0.392197, 0.595069, 0.932935", \
            "0.112487, 0.181876, 0.226599, 0.299773, 0.421714, 0.624618, 0.962479", \
            "0.138797, 0.208287, 0.253015, 0.326251, 0.448292, 0.651221, 0.989099", \
            "0.17975, 0.251095, 0.295875, 0.369052, 0.491097, 0.694044, 1.03194", \
            "0.237872, 0.313875, 0.358984, 0.432549, 0.554835, 0.757866, 1.09586", \
            "0.312291, 0.399666, 0.445917, 0.520176, 0.643311, 0.847563, 1.18659", \
            "0.398634, 0.508234, 0.558921, 0.635763, 0.760994, 0.967674, 1.30999" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032824, 0.11948, 0.181797, 0.285385, 0.458977, 0.748173, 1.23096", \
            "0.032953, 0.119563, 0.181696, 0.285104, 0.458974, 0.74858, 1.2312", \
            "0.034914, 0.119575, 0.181779, 0.285226, 0.458968, 0.748291, 1.23045", \
            "0.040259, 0.121397, 0.182638, 0.285563, 0.458945, 0.74814, 1.23048", \
            "0.050913, 0.126002, 0.185632, 0.287386, 0.460131, 0.748986, 1.23118", \
            "0.06851, 0.136773, 0.192603, 0.291691, 0.463278, 0.751518, 1.23293", \
            "0.092343, 0.15958, 0.209329, 0.302047, 0.469011, 0.756189, 1.23757" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.077413, 0.135979, 0.172463, 0.231956, 0.330954, 0.495523, 0.769523", \
            "0.104218, 0.163035, 0.199601, 0.25915, 0.358179, 0.522761, 0.796752", \
            "0.12678, 0.186769, 0.223418, 0.283029, 0.382107, 0.54672, 0.82073", \
            "0.161778, 0.225272, 0.262702, 0.322739, 0.421962, 0.586675, 0.860755", \
            "0.214587, 0.28461, 0.32355, 0.38531, 0.486378, 0.652263, 0.926992", \
            "0.293714, 0.37611, 0.418054, 0.482811, 0.587328, 0.757671, 1.03696", \
            "0.414387, 0.517537, 0.565594, 0.636334, 0.747188, 0.925059, 1.21391" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027273, 0.090656, 0.135402, 0.209943, 0.33511, 0.543919, 0.892012", \
            "0.02755, 0.090682, 0.135394, 0.209922, 0.335059, 0.543834, 0.891971", \
            "0.030061, 0.091225, 0.135542, 0.209926, 0.335079, 0.543863, 0.891929", \
            "0.034821, 0.094244, 0.137725, 0.211073, 0.335378, 0.543878, 0.89193", \
            "0.042986, 0.0997, 0.14227, 0.214995, 0.338499, 0.54556, 0.892154", \
            "0.055056, 0.109222, 0.15002, 0.221227, 0.344315, 0.551573, 0.897159", \
            "0.06952, 0.124256, 0.162786, 0.231513, 0.352961, 0.560371, 0.907667" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00644187, 0.00738883, 0.00771088, 0.00815151, 0.00881956, 0.00988464, 0.0116291", \
            "0.00635904, 0.00726285, 0.00760756, 0.00807162, 0.00875884, 0.00983725, 0.0115893", \
            "0.00643145, 0.00729429, 0.00765455, 0.00813914, 0.00884601, 0.00993979, 0.0117023", \
            "0.00666172, 0.00745323, 0.0078245, 0.00833285, 0.00906829, 0.0101879, 0.0119699", \
            "0.00721017, 0.00789364, 0.00826021, 0.00878175, 0.00954627, 0.0107011, 0.012515", \
            "0.00837212, 0.00889892, 0.00924562, 0.0097606, 0.01054, 0.0117282, 0.0135864", \
            "0.0106532, 0.0109579, 0.0112765, 0.0117712, 0.0125421, 0.0137474, 0.015651" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142163, 0.016069, 0.0169365, 0.0182857, 0.0204816, 0.0240979, 0.0300966", \
            "0.0143627, 0.0162625, 0.0171596, 0.0185321, 0.0207443, 0.0243712, 0.0303764", \
            "0.0147603, 0.016719, 0.0176501, 0.0190514, 0.0212852, 0.0249269, 0.0309419", \
            "0.0156618, 0.017676, 0.018666, 0.0201269, 0.0224105, 0.0260883, 0.0321277", \
            "0.0175496, 0.0196239, 0.0206821, 0.0222347, 0.024622, 0.0283963, 0.0345109", \
            "0.0212467, 0.0234599, 0.0245953, 0.0262567, 0.028788, 0.0327384, 0.0390467", \
            "0.0280851, 0.0306062, 0.0318769, 0.0337, 0.0364309, 0.0406332, 0.0472596" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 121.5037;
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
      value : 137.5551;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 127.4305;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 146.1738;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 129.0330;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 119.1010;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 69.7290;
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
      capacitance : 0.003965;
      rise_capacitance : 0.003946;
      rise_capacitance_range (0.003720, 0.004134);
      fall_capacitance : 0.003983;
      fall_capacitance_range (0.003748, 0.004221);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00269109, -0.00269361, -0.00269992, -0.00270228, -0.00270645, -0.00272583, -0.00277493");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00256768, 0.00257378, 0.00257622, 0.00259235, 0.0026193, 0.00261565, 0.0025124");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003563;
      rise_capacitance : 0.003598;
      rise_capacitance_range (0.003136, 0.004072);
      fall_capacitance : 0.003529;
      fall_capacitance_range (0.002952, 0.004092);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0023791, -0.00238142, -0.00238022, -0.00238033, -0.00237924, -0.00237794, -0.002377");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00151368, 0.0015097, 0.00149942, 0.00149302, 0.00148519, 0.0014401, 0.00130523");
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
            "0.080055, 0.147036, 0.190459, 0.261807, 0.38102, 0.579415, 0.909884", \
            "0.108433, 0.175325, 0.218821, 0.290249, 0.409463, 0.607818, 0.938312", \
            "0.132647, 0.199954, 0.243484, 0.314983, 0.434272, 0.632681, 0.963133", \
            "0.168918, 0.238007, 0.281625, 0.353067, 0.472346, 0.670818, 1.00133", \
            "0.216634, 0.289877, 0.333477, 0.404939, 0.524282, 0.722653, 1.05309", \
            "0.27017, 0.353472, 0.397322, 0.468591, 0.587679, 0.786022, 1.1166", \
            "0.316779, 0.419012, 0.465299, 0.536986, 0.656006, 0.854439, 1.18509" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026649, 0.112554, 0.174566, 0.277578, 0.450228, 0.737711, 1.21778", \
            "0.026827, 0.112689, 0.174394, 0.277516, 0.449963, 0.738091, 1.21818", \
            "0.028597, 0.112818, 0.174506, 0.277539, 0.449955, 0.737919, 1.21804", \
            "0.033122, 0.114165, 0.175386, 0.27786, 0.450266, 0.737798, 1.2174", \
            "0.042164, 0.11761, 0.177263, 0.278901, 0.451144, 0.73848, 1.21752", \
            "0.056775, 0.125657, 0.181854, 0.281326, 0.452143, 0.739743, 1.21876", \
            "0.07552, 0.143798, 0.194169, 0.2876, 0.455218, 0.740984, 1.21994" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.086011, 0.14332, 0.178253, 0.235279, 0.330285, 0.488303, 0.751438", \
            "0.110633, 0.167997, 0.203017, 0.26008, 0.355106, 0.513131, 0.776254", \
            "0.130678, 0.189074, 0.224167, 0.281289, 0.376364, 0.534424, 0.797571", \
            "0.158834, 0.219759, 0.255292, 0.312675, 0.407697, 0.565732, 0.828893", \
            "0.19284, 0.258393, 0.294288, 0.351827, 0.447219, 0.6055, 0.86847", \
            "0.224485, 0.29958, 0.33659, 0.394502, 0.48988, 0.64821, 0.911726", \
            "0.237417, 0.328461, 0.368739, 0.428451, 0.524636, 0.683585, 0.94769" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024751, 0.087951, 0.133248, 0.209218, 0.337198, 0.550805, 0.906974", \
            "0.024931, 0.087978, 0.133261, 0.209205, 0.337161, 0.550751, 0.906908", \
            "0.026856, 0.088488, 0.133461, 0.209252, 0.337163, 0.550754, 0.906892", \
            "0.030975, 0.090938, 0.135273, 0.210294, 0.33758, 0.550767, 0.906896", \
            "0.038875, 0.095226, 0.138178, 0.212314, 0.33911, 0.551905, 0.907372", \
            "0.051113, 0.104053, 0.144212, 0.215792, 0.341022, 0.553499, 0.908901", \
            "0.067087, 0.120361, 0.156702, 0.223725, 0.345278, 0.555784, 0.910715" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00465497, 0.00515325, 0.00521703, 0.00525942, 0.00528862, 0.00531052, 0.00532812", \
            "0.00442206, 0.00488832, 0.00498059, 0.00504876, 0.0050952, 0.00512635, 0.00514844", \
            "0.0043181, 0.00474484, 0.00485225, 0.00494099, 0.00500666, 0.0050517, 0.00508248", \
            "0.00428144, 0.00462967, 0.00474304, 0.00484927, 0.00493808, 0.00500501, 0.00505272", \
            "0.00448102, 0.00469912, 0.00480176, 0.00491182, 0.00501614, 0.00510341, 0.00517038", \
            "0.00518721, 0.00522297, 0.00529919, 0.00539684, 0.00550672, 0.00561273, 0.00570383", \
            "0.00684679, 0.00665031, 0.00669172, 0.00676874, 0.00687708, 0.00700611, 0.00713927" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125474, 0.0130666, 0.0131251, 0.0131673, 0.0132003, 0.0132286, 0.0132548", \
            "0.0123094, 0.0128284, 0.012911, 0.0129713, 0.0130158, 0.0130506, 0.0130808", \
            "0.012189, 0.0127001, 0.0128041, 0.0128852, 0.0129461, 0.0129923, 0.01303", \
            "0.0121738, 0.0126244, 0.0127447, 0.0128468, 0.0129277, 0.0129908, 0.0130431", \
            "0.0124721, 0.0128029, 0.0129275, 0.0130471, 0.0131496, 0.0132303, 0.0132948", \
            "0.0134264, 0.0135967, 0.0137116, 0.0138408, 0.0139696, 0.0140842, 0.0141808", \
            "0.0155232, 0.0155227, 0.0156282, 0.0157709, 0.0159424, 0.0161293, 0.0163143" \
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
            "0.082082, 0.149239, 0.19262, 0.263914, 0.38301, 0.581384, 0.911875", \
            "0.11212, 0.178965, 0.222473, 0.293868, 0.413054, 0.61142, 0.941846", \
            "0.138847, 0.20604, 0.249565, 0.321054, 0.440304, 0.638663, 0.969132", \
            "0.176802, 0.245535, 0.289322, 0.360731, 0.479988, 0.67843, 1.0089", \
            "0.224708, 0.297549, 0.340952, 0.412469, 0.532029, 0.730415, 1.06082", \
            "0.276688, 0.360105, 0.40337, 0.474306, 0.59333, 0.791837, 1.12265", \
            "0.318883, 0.421983, 0.467498, 0.538407, 0.656994, 0.855303, 1.18609" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026709, 0.112777, 0.174574, 0.277573, 0.450286, 0.738349, 1.21827", \
            "0.026746, 0.112484, 0.174531, 0.277451, 0.450264, 0.737976, 1.2173", \
            "0.029057, 0.11287, 0.174423, 0.277508, 0.449971, 0.738089, 1.21816", \
            "0.034635, 0.114549, 0.175738, 0.278084, 0.450275, 0.73784, 1.2173", \
            "0.045394, 0.11782, 0.177432, 0.279629, 0.451668, 0.739029, 1.21813", \
            "0.06102, 0.12648, 0.182081, 0.28154, 0.452646, 0.740153, 1.21965", \
            "0.080347, 0.145941, 0.194782, 0.287644, 0.455226, 0.741911, 1.22135" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.086015, 0.143319, 0.178237, 0.235226, 0.330217, 0.488239, 0.751384", \
            "0.112621, 0.169916, 0.204917, 0.261963, 0.356963, 0.514965, 0.778077", \
            "0.136059, 0.194419, 0.22951, 0.286627, 0.381685, 0.539727, 0.80286", \
            "0.167476, 0.228001, 0.263704, 0.321246, 0.416242, 0.574258, 0.837404", \
            "0.204559, 0.269155, 0.30474, 0.362262, 0.457977, 0.616626, 0.879563", \
            "0.239294, 0.313232, 0.349371, 0.406699, 0.501916, 0.660434, 0.92449", \
            "0.255131, 0.345501, 0.384541, 0.44298, 0.538435, 0.697132, 0.96131" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024765, 0.088015, 0.133339, 0.20927, 0.337221, 0.550904, 0.907006", \
            "0.024953, 0.087985, 0.133254, 0.209201, 0.337155, 0.550745, 0.90692", \
            "0.027536, 0.088559, 0.133475, 0.209256, 0.337157, 0.550744, 0.906891", \
            "0.032654, 0.09155, 0.135889, 0.210806, 0.337791, 0.550744, 0.906896", \
            "0.042209, 0.095527, 0.13843, 0.213002, 0.340186, 0.552837, 0.907747", \
            "0.055789, 0.104538, 0.144028, 0.215702, 0.341493, 0.554664, 0.910235", \
            "0.072306, 0.121496, 0.156415, 0.22298, 0.344864, 0.556167, 0.91166" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00587736, 0.00639261, 0.00643969, 0.00645796, 0.00646288, 0.00646502, 0.00646931", \
            "0.00554547, 0.00600177, 0.00609604, 0.00615904, 0.00619184, 0.00620548, 0.00621179", \
            "0.00536755, 0.00577392, 0.0058847, 0.005976, 0.00603792, 0.00607254, 0.00609062", \
            "0.00530976, 0.00562259, 0.00573319, 0.00584013, 0.00592967, 0.005993, 0.00603258", \
            "0.00557195, 0.00574494, 0.00584078, 0.00594609, 0.00604826, 0.00613409, 0.00619726", \
            "0.00643044, 0.00640557, 0.00647158, 0.00656029, 0.00666267, 0.00676316, 0.00684989", \
            "0.00831912, 0.00804225, 0.00806976, 0.00813491, 0.00823341, 0.00835578, 0.00848583" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011796, 0.0122997, 0.0123376, 0.0123597, 0.0123763, 0.0123926, 0.0124105", \
            "0.0113902, 0.0118811, 0.0119595, 0.0120118, 0.0120463, 0.0120716, 0.0120936", \
            "0.0112456, 0.0117188, 0.0118248, 0.0119059, 0.0119631, 0.0120034, 0.0120343", \
            "0.0113142, 0.0117071, 0.0118257, 0.0119294, 0.012011, 0.0120728, 0.012121", \
            "0.0118276, 0.0120908, 0.0122068, 0.0123223, 0.0124233, 0.0125023, 0.0125629", \
            "0.0130445, 0.0131332, 0.0132351, 0.0133541, 0.0134756, 0.0135847, 0.0136748", \
            "0.0154781, 0.0153714, 0.0154572, 0.0155826, 0.0157392, 0.0159138, 0.0160886" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 108.6192;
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
      value : 118.2164;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 115.0760;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 121.6362;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 115.0760;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 121.6362;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 60.0746;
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
      capacitance : 0.002705;
      rise_capacitance : 0.002714;
      rise_capacitance_range (0.002361, 0.003055);
      fall_capacitance : 0.002696;
      fall_capacitance_range (0.002313, 0.003077);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.00109793, -0.00111503, -0.00112138, -0.00113479, -0.00119642, -0.0012476, -0.00128268, -0.00133442, -0.00136606");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.00165274, 0.001639, 0.00162892, 0.00161795, 0.00162777, 0.00166444, 0.00170012, 0.00175723, 0.0017941");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002935;
      rise_capacitance : 0.002954;
      rise_capacitance_range (0.002672, 0.003243);
      fall_capacitance : 0.002916;
      fall_capacitance_range (0.002570, 0.003273);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("-0.00177537, -0.00178174, -0.00177927, -0.00178049, -0.00177861, -0.00177712, -0.00177681, -0.00177634, -0.00177455");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          values ("0.00240696, 0.00242931, 0.00243542, 0.00244474, 0.00244475, 0.00244496, 0.00245201, 0.00247673, 0.00250239");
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
            "0.071944, 0.139029, 0.182382, 0.253659, 0.372722, 0.570927, 0.901264", \
            "0.10253, 0.169459, 0.212924, 0.284311, 0.403438, 0.60175, 0.932129", \
            "0.127053, 0.194563, 0.237996, 0.309416, 0.428617, 0.626921, 0.95731", \
            "0.161376, 0.23095, 0.274491, 0.345841, 0.464956, 0.663249, 0.993579", \
            "0.202365, 0.27776, 0.321005, 0.392169, 0.511337, 0.709461, 1.03967", \
            "0.225942, 0.308091, 0.351241, 0.422001, 0.540771, 0.738986, 1.06904", \
            "0.240197, 0.329132, 0.372506, 0.442872, 0.561236, 0.75912, 1.08926", \
            "0.253512, 0.354802, 0.399682, 0.469691, 0.58723, 0.784363, 1.11396", \
            "0.254507, 0.366534, 0.413998, 0.484381, 0.601362, 0.798083, 1.12715" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025378, 0.111738, 0.1735, 0.276658, 0.449082, 0.737199, 1.2173", \
            "0.025655, 0.111767, 0.173549, 0.276554, 0.449231, 0.737307, 1.21728", \
            "0.028487, 0.112121, 0.173551, 0.276632, 0.449034, 0.737154, 1.21725", \
            "0.034972, 0.114197, 0.174867, 0.277276, 0.449262, 0.736974, 1.21708", \
            "0.047656, 0.118988, 0.177621, 0.278883, 0.450553, 0.737984, 1.21742", \
            "0.058507, 0.125248, 0.18106, 0.280523, 0.451544, 0.738901, 1.21815", \
            "0.067954, 0.132432, 0.185411, 0.282419, 0.45278, 0.739843, 1.2185", \
            "0.084399, 0.148166, 0.196141, 0.288205, 0.454919, 0.741056, 1.21968", \
            "0.098001, 0.16393, 0.208503, 0.295681, 0.458672, 0.743211, 1.22144" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073331, 0.130196, 0.164996, 0.221879, 0.316737, 0.474591, 0.737507", \
            "0.101555, 0.158512, 0.193409, 0.25037, 0.345276, 0.50316, 0.766101", \
            "0.122676, 0.18093, 0.215864, 0.27284, 0.367766, 0.525663, 0.788624", \
            "0.15023, 0.211078, 0.246445, 0.303788, 0.398588, 0.556398, 0.819309", \
            "0.178758, 0.245478, 0.280954, 0.338082, 0.433208, 0.591381, 0.854003", \
            "0.190191, 0.263327, 0.299184, 0.356095, 0.450781, 0.608679, 0.871811", \
            "0.193033, 0.272201, 0.308736, 0.365604, 0.459911, 0.617348, 0.880225", \
            "0.183309, 0.273679, 0.312346, 0.369703, 0.463563, 0.620369, 0.882407", \
            "0.161368, 0.261378, 0.302754, 0.361312, 0.455051, 0.611537, 0.873188" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023277, 0.08697, 0.132396, 0.208469, 0.336503, 0.550141, 0.906288", \
            "0.023651, 0.086976, 0.132392, 0.208451, 0.336479, 0.550105, 0.906271", \
            "0.026539, 0.08788, 0.132719, 0.208514, 0.336481, 0.550097, 0.906261", \
            "0.032642, 0.090948, 0.135113, 0.209934, 0.337102, 0.550116, 0.906248", \
            "0.04479, 0.096974, 0.138891, 0.21256, 0.339224, 0.551718, 0.906998", \
            "0.05572, 0.104459, 0.143779, 0.215117, 0.340558, 0.553118, 0.90811", \
            "0.065376, 0.112721, 0.149493, 0.218513, 0.34221, 0.554065, 0.909108", \
            "0.081927, 0.129151, 0.162321, 0.226651, 0.346704, 0.55647, 0.910782", \
            "0.09624, 0.145293, 0.175784, 0.235905, 0.352017, 0.559551, 0.912776" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00537024, 0.00583586, 0.00589006, 0.00592082, 0.00593667, 0.00594393, 0.00594495", \
            "0.00516332, 0.00557616, 0.00566616, 0.00573241, 0.00577397, 0.00579646, 0.00580614", \
            "0.00507698, 0.00543527, 0.00553467, 0.0056193, 0.00568086, 0.00571902, 0.00573918", \
            "0.00507009, 0.00533464, 0.00543184, 0.00552698, 0.00560813, 0.00566702, 0.00570383", \
            "0.00529822, 0.00541477, 0.00549448, 0.00558448, 0.00567372, 0.00574986, 0.00580602", \
            "0.00561354, 0.00561022, 0.00567224, 0.0057505, 0.00583649, 0.00591724, 0.0059827", \
            "0.00597159, 0.00585856, 0.00590942, 0.00597821, 0.00605897, 0.00613932, 0.00620824", \
            "0.0067351, 0.0064195, 0.00645441, 0.0065213, 0.00660079, 0.00667652, 0.00674445", \
            "0.00750171, 0.00701513, 0.00703493, 0.0071022, 0.00720294, 0.00729526, 0.00736438" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00975346, 0.0101643, 0.0101987, 0.0102179, 0.0102279, 0.0102326, 0.010234", \
            "0.0095162, 0.00993118, 0.0099979, 0.010042, 0.0100684, 0.0100832, 0.0100922", \
            "0.00943079, 0.00981416, 0.00989819, 0.00996127, 0.0100033, 0.0100292, 0.0100463", \
            "0.00945207, 0.00975051, 0.00984315, 0.00992337, 0.00998405, 0.0100254, 0.0100544", \
            "0.00974104, 0.00985673, 0.00993671, 0.0100208, 0.0100967, 0.0101554, 0.0101994", \
            "0.0101496, 0.0101136, 0.0101692, 0.0102331, 0.0102992, 0.0103614, 0.0104124", \
            "0.0105673, 0.0104156, 0.0104605, 0.010516, 0.0105676, 0.010617, 0.0106681", \
            "0.011426, 0.011064, 0.0110946, 0.0111508, 0.0112111, 0.0112475, 0.011271", \
            "0.0122816, 0.0117332, 0.0117482, 0.0118035, 0.0118833, 0.0119487, 0.0119684" \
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
            "0.071326, 0.138146, 0.18139, 0.252558, 0.371527, 0.569743, 0.900063", \
            "0.101655, 0.168408, 0.211795, 0.283085, 0.40213, 0.600419, 0.930758", \
            "0.125786, 0.193184, 0.236587, 0.30792, 0.427085, 0.625379, 0.955708", \
            "0.159559, 0.229019, 0.272514, 0.343855, 0.462896, 0.661157, 0.991518", \
            "0.199971, 0.275078, 0.318335, 0.389504, 0.508637, 0.706767, 1.03696", \
            "0.222988, 0.304703, 0.347871, 0.418663, 0.53743, 0.735618, 1.06576", \
            "0.236993, 0.325272, 0.368647, 0.439086, 0.557451, 0.755332, 1.08549", \
            "0.249874, 0.350356, 0.39513, 0.465216, 0.582867, 0.780073, 1.1097", \
            "0.250462, 0.36159, 0.408859, 0.479281, 0.596479, 0.79333, 1.12246" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025384, 0.111796, 0.173581, 0.276592, 0.449271, 0.737345, 1.21732", \
            "0.02567, 0.111745, 0.173601, 0.27647, 0.449332, 0.737336, 1.21718", \
            "0.028407, 0.112044, 0.173704, 0.276633, 0.44931, 0.736878, 1.21662", \
            "0.034664, 0.114178, 0.174802, 0.277199, 0.449346, 0.737274, 1.2173", \
            "0.046818, 0.11859, 0.177371, 0.278659, 0.450456, 0.737963, 1.21743", \
            "0.057323, 0.12441, 0.180488, 0.280249, 0.451339, 0.738859, 1.21787", \
            "0.066527, 0.131386, 0.184662, 0.282146, 0.452342, 0.739305, 1.2186", \
            "0.082418, 0.14668, 0.195159, 0.28769, 0.454711, 0.740884, 1.21969", \
            "0.095793, 0.162129, 0.207094, 0.294731, 0.45859, 0.743002, 1.2208" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072451, 0.129001, 0.163744, 0.220572, 0.315392, 0.473223, 0.736149", \
            "0.100312, 0.157078, 0.191906, 0.2488, 0.343659, 0.501513, 0.764449", \
            "0.1208, 0.178955, 0.213847, 0.270761, 0.365638, 0.523503, 0.786456", \
            "0.147467, 0.2081, 0.243428, 0.30076, 0.395536, 0.553314, 0.816214", \
            "0.174593, 0.240973, 0.276416, 0.333529, 0.428643, 0.586833, 0.849462", \
            "0.185078, 0.257691, 0.293508, 0.350422, 0.445113, 0.603008, 0.866161", \
            "0.186869, 0.265564, 0.302027, 0.358909, 0.453241, 0.610678, 0.873547", \
            "0.175748, 0.265473, 0.303989, 0.361362, 0.455324, 0.612207, 0.874279", \
            "0.152601, 0.251838, 0.293027, 0.35156, 0.445436, 0.60207, 0.863808" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.023288, 0.087005, 0.132414, 0.208476, 0.336509, 0.55015, 0.906307", \
            "0.02377, 0.087049, 0.132421, 0.208466, 0.33649, 0.550139, 0.906274", \
            "0.026503, 0.087977, 0.132799, 0.208544, 0.33649, 0.550101, 0.906272", \
            "0.032352, 0.090844, 0.135097, 0.209982, 0.337168, 0.550143, 0.906252", \
            "0.044044, 0.096619, 0.138658, 0.212384, 0.33917, 0.551725, 0.907017", \
            "0.054673, 0.103884, 0.143375, 0.214885, 0.340382, 0.553029, 0.908092", \
            "0.064076, 0.111844, 0.14894, 0.218182, 0.342012, 0.553919, 0.909045", \
            "0.080068, 0.127807, 0.161349, 0.226115, 0.34647, 0.556339, 0.910655", \
            "0.093918, 0.143492, 0.174373, 0.235063, 0.351667, 0.559408, 0.91258" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00484986, 0.00522635, 0.00525073, 0.00525657, 0.00525369, 0.00524817, 0.00524137", \
            "0.00460095, 0.00495877, 0.00502749, 0.00507213, 0.00509424, 0.00510137, 0.00510046", \
            "0.00449125, 0.00481236, 0.00489533, 0.0049617, 0.00500511, 0.00502749, 0.00503577", \
            "0.00447093, 0.00471152, 0.00479708, 0.00487788, 0.00494326, 0.00498686, 0.00501076", \
            "0.0046967, 0.00478144, 0.00485399, 0.00493458, 0.00501136, 0.00507408, 0.00511721", \
            "0.00504974, 0.00498936, 0.00503843, 0.00510732, 0.00518394, 0.00525215, 0.00530508", \
            "0.00544739, 0.0052762, 0.00530205, 0.00534916, 0.0054137, 0.00548232, 0.0055405", \
            "0.00625467, 0.00589555, 0.00590271, 0.00593745, 0.00598408, 0.00603689, 0.0060913", \
            "0.00703721, 0.00651834, 0.00651353, 0.00655234, 0.00661904, 0.00667522, 0.00672104" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010361, 0.0106601, 0.0106695, 0.01067, 0.0106668, 0.0106625, 0.0106576", \
            "0.0101171, 0.0104548, 0.010499, 0.0105234, 0.010534, 0.0105371, 0.0105366", \
            "0.0100061, 0.0103347, 0.0103991, 0.0104432, 0.0104688, 0.0104814, 0.0104869", \
            "0.0100148, 0.0102674, 0.0103447, 0.0104084, 0.0104529, 0.0104797, 0.0104949", \
            "0.0103291, 0.0103932, 0.0104516, 0.0105186, 0.0105797, 0.010624, 0.0106525", \
            "0.0107451, 0.0106843, 0.0107184, 0.0107545, 0.0107985, 0.0108455, 0.0108808", \
            "0.0111863, 0.0110175, 0.0110445, 0.0110723, 0.0110905, 0.0111162, 0.0111492", \
            "0.0120385, 0.0116795, 0.0117006, 0.0117397, 0.0117724, 0.0117743, 0.0117728", \
            "0.0128778, 0.0123472, 0.0123581, 0.0124032, 0.0124636, 0.0124979, 0.0124833" \
          );
        }
      }
    }
  }
}
