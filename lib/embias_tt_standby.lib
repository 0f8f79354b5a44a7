library (embias_tt_standby) {
  comment : "EMBIAS cells at tt_standby, written by embias/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
  voltage_map (VBN, -0.4);
  voltage_map (VBP, 1.6);
  operating_conditions (tt_standby) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_standby;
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
    cell_leakage_power : 117.1605;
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
      value : 96.4705;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 80.2563;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 144.0056;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 79.7994;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 164.1658;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 138.2655;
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
      capacitance : 0.002141;
      rise_capacitance : 0.002187;
      rise_capacitance_range (0.001740, 0.002649);
      fall_capacitance : 0.002094;
      fall_capacitance_range (0.001540, 0.002650);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00150103, -0.00151253, -0.00152547, -0.00154343, -0.00156218, -0.00157759, -0.00159009");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00066608, 0.00066341, 0.00066016, 0.00065711, 0.00065337, 0.00065024, 0.0006463");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002129;
      rise_capacitance : 0.002117;
      rise_capacitance_range (0.002049, 0.002194);
      fall_capacitance : 0.002141;
      fall_capacitance_range (0.001976, 0.002301);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00165723, -0.00165794, -0.0016577, -0.0016578, -0.00165799, -0.00165845, -0.00165796");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00143458, 0.00143808, 0.00144437, 0.00146106, 0.00148609, 0.00151376, 0.00153761");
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
            "0.116224, 0.199297, 0.252083, 0.338349, 0.482097, 0.721214, 1.11943", \
            "0.149566, 0.232312, 0.285282, 0.371703, 0.515492, 0.75456, 1.15275", \
            "0.185005, 0.267528, 0.320611, 0.407169, 0.551124, 0.790306, 1.18852", \
            "0.251195, 0.334278, 0.387263, 0.473851, 0.617918, 0.857228, 1.25553", \
            "0.360143, 0.447892, 0.501633, 0.588781, 0.733044, 0.972584, 1.37109", \
            "0.539555, 0.639791, 0.69543, 0.784656, 0.93159, 1.17359, 1.57373", \
            "0.845123, 0.970262, 1.03158, 1.12607, 1.27856, 1.52718, 1.93533" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045431, 0.144391, 0.215489, 0.333838, 0.532573, 0.863835, 1.41623", \
            "0.045384, 0.144266, 0.21525, 0.33366, 0.532137, 0.86346, 1.4156", \
            "0.045709, 0.144177, 0.215271, 0.333715, 0.532224, 0.863311, 1.41554", \
            "0.051017, 0.14503, 0.215445, 0.333725, 0.532173, 0.863221, 1.4154", \
            "0.062448, 0.149739, 0.218693, 0.335598, 0.532843, 0.863242, 1.41543", \
            "0.079633, 0.158414, 0.224777, 0.340094, 0.537071, 0.866497, 1.41676", \
            "0.099781, 0.173961, 0.235871, 0.347414, 0.542455, 0.87217, 1.42207" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164182, 0.269285, 0.33058, 0.42942, 0.592904, 0.863823, 1.3142", \
            "0.199497, 0.305113, 0.367011, 0.466209, 0.629852, 0.900792, 1.35112", \
            "0.242851, 0.348649, 0.411093, 0.510786, 0.674774, 0.945918, 1.39635", \
            "0.338158, 0.444322, 0.507294, 0.607603, 0.772139, 1.04367, 1.49434", \
            "0.529514, 0.640759, 0.704819, 0.806212, 0.971745, 1.24409, 1.69535", \
            "0.888494, 1.01953, 1.08919, 1.19536, 1.36497, 1.6405, 2.09406", \
            "1.56807, 1.73165, 1.81429, 1.93604, 2.12214, 2.41186, 2.87659" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051461, 0.135043, 0.193149, 0.289753, 0.451995, 0.722874, 1.17475", \
            "0.051485, 0.13498, 0.1931, 0.289667, 0.451915, 0.722787, 1.17463", \
            "0.051476, 0.134989, 0.193103, 0.289647, 0.451897, 0.722771, 1.17462", \
            "0.051633, 0.134978, 0.193106, 0.289651, 0.451901, 0.722744, 1.1746", \
            "0.054784, 0.135237, 0.193132, 0.289622, 0.451828, 0.722749, 1.17463", \
            "0.061043, 0.139633, 0.195718, 0.290265, 0.45191, 0.72278, 1.17454", \
            "0.067894, 0.146171, 0.202375, 0.296794, 0.456114, 0.723537, 1.17458" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00896258, 0.0104248, 0.0109681, 0.0117543, 0.0130055, 0.0150598, 0.0184713", \
            "0.00885502, 0.0102461, 0.0108426, 0.0116787, 0.0129595, 0.0150239, 0.0184344", \
            "0.00899137, 0.0103252, 0.0109465, 0.0118248, 0.0131486, 0.0152439, 0.0186716", \
            "0.00952888, 0.0108287, 0.0114622, 0.0123741, 0.0137477, 0.0158917, 0.0193547", \
            "0.0107399, 0.0120505, 0.0126976, 0.0136393, 0.0150626, 0.0172686, 0.02079", \
            "0.0131732, 0.0145691, 0.0152507, 0.0162338, 0.0177158, 0.0200053, 0.0236233", \
            "0.0177348, 0.0193199, 0.0200868, 0.0211631, 0.0227491, 0.0251633, 0.0289397" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185299, 0.0239975, 0.0266949, 0.0309237, 0.0378266, 0.0491982, 0.0680543", \
            "0.0189678, 0.0244352, 0.0272154, 0.0315047, 0.0384423, 0.0498298, 0.0686905", \
            "0.0203099, 0.0257265, 0.0285752, 0.0329364, 0.0399307, 0.0513555, 0.0702385", \
            "0.0239306, 0.0292882, 0.0321918, 0.0366352, 0.0437141, 0.0552062, 0.0741349", \
            "0.0314904, 0.0371862, 0.0401792, 0.0447301, 0.05193, 0.0635356, 0.0825539", \
            "0.0455378, 0.0523495, 0.0557278, 0.0606635, 0.0682183, 0.0801299, 0.0993931", \
            "0.071753, 0.0803761, 0.084515, 0.0903814, 0.0990107, 0.111994, 0.132172" \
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
            "0.111469, 0.19416, 0.246991, 0.333356, 0.477185, 0.716353, 1.11465", \
            "0.144682, 0.227261, 0.28016, 0.366583, 0.510438, 0.749602, 1.14787", \
            "0.177484, 0.259981, 0.31296, 0.399471, 0.543411, 0.782638, 1.18094", \
            "0.23782, 0.321148, 0.374117, 0.460681, 0.604694, 0.843992, 1.24235", \
            "0.338939, 0.42661, 0.48027, 0.567304, 0.711573, 0.951115, 1.34967", \
            "0.508077, 0.605259, 0.66072, 0.749677, 0.896239, 1.13789, 1.538", \
            "0.796983, 0.912942, 0.972617, 1.06563, 1.2167, 1.46406, 1.87106" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045364, 0.144293, 0.215296, 0.333708, 0.53221, 0.863542, 1.4157", \
            "0.045389, 0.144262, 0.215255, 0.333604, 0.532145, 0.863467, 1.41565", \
            "0.045718, 0.144282, 0.215228, 0.333639, 0.532065, 0.86336, 1.41545", \
            "0.050158, 0.145038, 0.215476, 0.333599, 0.532153, 0.863474, 1.41566", \
            "0.058899, 0.149212, 0.218183, 0.335182, 0.532447, 0.863209, 1.41517", \
            "0.073028, 0.156983, 0.224159, 0.339874, 0.536172, 0.865589, 1.41575", \
            "0.09121, 0.170358, 0.234331, 0.347111, 0.542848, 0.87245, 1.42269" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164542, 0.269774, 0.331306, 0.430311, 0.593884, 0.864826, 1.31516", \
            "0.197692, 0.303316, 0.36515, 0.464361, 0.628047, 0.89903, 1.34936", \
            "0.235008, 0.34114, 0.4034, 0.502955, 0.666871, 0.937991, 1.3884", \
            "0.316554, 0.423808, 0.486774, 0.586972, 0.751379, 1.02282, 1.47344", \
            "0.47594, 0.591261, 0.656042, 0.75796, 0.923814, 1.19633, 1.64769", \
            "0.771323, 0.906417, 0.978356, 1.08746, 1.25951, 1.53703, 1.99204", \
            "1.32821, 1.49267, 1.57697, 1.70174, 1.89298, 2.19002, 2.66122" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051315, 0.134993, 0.193126, 0.289684, 0.451927, 0.722785, 1.17472", \
            "0.051459, 0.134978, 0.1931, 0.289648, 0.451905, 0.722777, 1.17464", \
            "0.051211, 0.134998, 0.193073, 0.289673, 0.451909, 0.722765, 1.1746", \
            "0.051551, 0.13503, 0.193084, 0.289634, 0.451913, 0.722769, 1.17462", \
            "0.056471, 0.136033, 0.19338, 0.289636, 0.45185, 0.722782, 1.17462", \
            "0.062515, 0.142446, 0.198679, 0.292669, 0.452465, 0.722797, 1.17452", \
            "0.068834, 0.150039, 0.2067, 0.301359, 0.461114, 0.727557, 1.17487" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00803581, 0.00942119, 0.00997948, 0.0107945, 0.0120769, 0.0141571, 0.0175866", \
            "0.0080197, 0.00937114, 0.00995017, 0.0107859, 0.0120848, 0.0141762, 0.0176123", \
            "0.00818538, 0.00951159, 0.0101114, 0.0109715, 0.0122925, 0.0144007, 0.0178482", \
            "0.00865522, 0.00996403, 0.0105865, 0.0114798, 0.012836, 0.0149743, 0.018444", \
            "0.00968093, 0.0109937, 0.0116373, 0.0125693, 0.013977, 0.0161671, 0.0196801", \
            "0.011732, 0.0130983, 0.0137699, 0.0147432, 0.0162125, 0.0184854, 0.0220877", \
            "0.0156098, 0.0171082, 0.0178418, 0.0188839, 0.0204371, 0.0228221, 0.0265683" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191033, 0.0245811, 0.0273148, 0.0315749, 0.0385003, 0.0498851, 0.0687461", \
            "0.019425, 0.0249099, 0.0276843, 0.0319775, 0.0389251, 0.0503233, 0.0691916", \
            "0.0204484, 0.0259293, 0.0287612, 0.0331062, 0.0400926, 0.0515168, 0.0704017", \
            "0.0233384, 0.02885, 0.0317617, 0.0361946, 0.0432575, 0.0547381, 0.0736617", \
            "0.0292791, 0.0352758, 0.0383541, 0.0429676, 0.0502019, 0.0618225, 0.0808486", \
            "0.0403152, 0.047341, 0.0508557, 0.0559836, 0.0637507, 0.0758424, 0.0952365", \
            "0.0607998, 0.0694065, 0.0736236, 0.079655, 0.0885793, 0.102021, 0.122716" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 69.9268;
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
      value : 93.3153;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 73.7652;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 74.6386;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 74.2221;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 61.8698;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 41.7498;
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
      capacitance : 0.003941;
      rise_capacitance : 0.003939;
      rise_capacitance_range (0.003754, 0.004118);
      fall_capacitance : 0.003942;
      fall_capacitance_range (0.003764, 0.004117);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.002664, -0.00267167, -0.00267153, -0.00267137, -0.00267171, -0.00267389, -0.00267481");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00257043, 0.00257833, 0.00257773, 0.0025777, 0.00258557, 0.00259652, 0.00257463");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003549;
      rise_capacitance : 0.003546;
      rise_capacitance_range (0.003177, 0.003918);
      fall_capacitance : 0.003553;
      fall_capacitance_range (0.003179, 0.003922);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00223895, -0.00224089, -0.00224162, -0.00224149, -0.00223976, -0.00223929, -0.00223744");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00188196, 0.00187756, 0.0018681, 0.00185468, 0.00184406, 0.00183314, 0.00179805");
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
            "0.110283, 0.188074, 0.237783, 0.319238, 0.455165, 0.681294, 1.05794", \
            "0.141178, 0.218777, 0.268557, 0.35009, 0.486039, 0.712212, 1.08888", \
            "0.170797, 0.248371, 0.298219, 0.379844, 0.515862, 0.742134, 1.11885", \
            "0.221727, 0.300447, 0.350277, 0.431938, 0.568093, 0.794448, 1.17124", \
            "0.298368, 0.380312, 0.430239, 0.511926, 0.64793, 0.874126, 1.25087", \
            "0.404871, 0.49479, 0.544795, 0.62623, 0.762083, 0.988218, 1.36468", \
            "0.545428, 0.652602, 0.703861, 0.785111, 0.920467, 1.14616, 1.52244" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034608, 0.131717, 0.201622, 0.31866, 0.514398, 0.841569, 1.3868", \
            "0.034692, 0.131705, 0.20165, 0.318556, 0.514544, 0.841696, 1.38696", \
            "0.035108, 0.131724, 0.201704, 0.318476, 0.514638, 0.841771, 1.38701", \
            "0.038994, 0.132535, 0.202132, 0.31862, 0.514743, 0.841588, 1.38643", \
            "0.047653, 0.135898, 0.204143, 0.319931, 0.515369, 0.841695, 1.38631", \
            "0.063774, 0.143462, 0.208721, 0.322576, 0.516848, 0.843348, 1.38771", \
            "0.087269, 0.160713, 0.219973, 0.328692, 0.520093, 0.845254, 1.38891" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135145, 0.205114, 0.245654, 0.310902, 0.419008, 0.598455, 0.897019", \
            "0.163309, 0.233144, 0.273724, 0.339002, 0.447116, 0.626554, 0.925095", \
            "0.190368, 0.260269, 0.300919, 0.366266, 0.474431, 0.653902, 0.952465", \
            "0.238343, 0.309997, 0.350784, 0.416226, 0.524486, 0.704045, 1.00268", \
            "0.309942, 0.386114, 0.427661, 0.49357, 0.601978, 0.781307, 1.07984", \
            "0.408473, 0.493337, 0.536006, 0.60233, 0.710819, 0.890434, 1.18894", \
            "0.535955, 0.637156, 0.682591, 0.750275, 0.858961, 1.03832, 1.33669" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037286, 0.107953, 0.158636, 0.244078, 0.38878, 0.631008, 1.03514", \
            "0.037245, 0.107956, 0.15862, 0.244049, 0.388737, 0.630947, 1.03506", \
            "0.037424, 0.10804, 0.15866, 0.244019, 0.388683, 0.630949, 1.03508", \
            "0.041192, 0.109394, 0.159351, 0.244242, 0.388721, 0.63095, 1.03508", \
            "0.049241, 0.114619, 0.16341, 0.247061, 0.390245, 0.631497, 1.03504", \
            "0.064108, 0.124617, 0.170746, 0.252, 0.393603, 0.634006, 1.03683", \
            "0.08648, 0.143605, 0.185512, 0.261916, 0.3993, 0.637382, 1.03969" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00541907, 0.00604379, 0.00613538, 0.00619755, 0.00624085, 0.00627384, 0.00630095", \
            "0.00519659, 0.00577192, 0.00588515, 0.00596939, 0.00602781, 0.00606856, 0.00609919", \
            "0.00505645, 0.00560266, 0.00573276, 0.00583968, 0.00591934, 0.00597546, 0.00601579", \
            "0.00491899, 0.0054097, 0.00555235, 0.00568447, 0.00579489, 0.00587877, 0.00593977", \
            "0.00490245, 0.00530666, 0.00544659, 0.00558923, 0.00572156, 0.00583189, 0.00591863", \
            "0.005205, 0.00548863, 0.0056123, 0.00575197, 0.00589522, 0.00602452, 0.0061331", \
            "0.00614395, 0.00627479, 0.00637542, 0.00650028, 0.00664155, 0.00678627, 0.00691983" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126752, 0.0133166, 0.0134074, 0.0134723, 0.0135207, 0.0135596, 0.0135938", \
            "0.0124794, 0.0130916, 0.0131962, 0.0132728, 0.0133285, 0.0133712, 0.0134073", \
            "0.0123713, 0.0129629, 0.0130851, 0.01318, 0.0132502, 0.0133026, 0.0133446", \
            "0.0122394, 0.0127924, 0.0129357, 0.0130585, 0.0131559, 0.0132297, 0.0132868", \
            "0.0122068, 0.0126757, 0.0128277, 0.0129714, 0.0130943, 0.013192, 0.0132703", \
            "0.0125046, 0.012839, 0.0129804, 0.0131302, 0.0132722, 0.0133924, 0.0134882", \
            "0.0134073, 0.0135809, 0.0137034, 0.0138491, 0.0140041, 0.0141505, 0.0142774" \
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
            "0.110427, 0.18828, 0.237914, 0.319333, 0.455225, 0.681381, 1.05806", \
            "0.141205, 0.218699, 0.268468, 0.349976, 0.485891, 0.712058, 1.0887", \
            "0.172738, 0.250141, 0.299996, 0.38164, 0.517696, 0.743915, 1.12058", \
            "0.226281, 0.304799, 0.354535, 0.43616, 0.572284, 0.798581, 1.17531", \
            "0.303081, 0.384542, 0.434311, 0.51605, 0.652039, 0.87819, 1.2549", \
            "0.405426, 0.496054, 0.545426, 0.62646, 0.762211, 0.988489, 1.36494", \
            "0.535624, 0.645809, 0.696196, 0.776438, 0.911201, 1.13668, 1.51302" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034716, 0.131538, 0.201812, 0.318612, 0.514865, 0.841819, 1.38679", \
            "0.034652, 0.131666, 0.201735, 0.318379, 0.514731, 0.841827, 1.38698", \
            "0.035171, 0.131567, 0.20173, 0.318595, 0.514702, 0.841456, 1.38614", \
            "0.040345, 0.132848, 0.202187, 0.318696, 0.514565, 0.841174, 1.38626", \
            "0.051875, 0.136441, 0.204617, 0.320227, 0.515688, 0.842074, 1.38699", \
            "0.070931, 0.145078, 0.20938, 0.323026, 0.517414, 0.843659, 1.38741", \
            "0.096181, 0.165224, 0.222221, 0.329381, 0.520707, 0.845632, 1.39063" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.135973, 0.206027, 0.246534, 0.311754, 0.419839, 0.599286, 0.897881", \
            "0.163463, 0.233203, 0.273761, 0.339012, 0.447089, 0.6265, 0.92504", \
            "0.193359, 0.263125, 0.303769, 0.369104, 0.477249, 0.656698, 0.955254", \
            "0.24748, 0.31893, 0.359694, 0.425122, 0.533369, 0.71291, 1.01152", \
            "0.324348, 0.400098, 0.441466, 0.507463, 0.615964, 0.795233, 1.09373", \
            "0.424713, 0.510425, 0.552355, 0.618051, 0.72631, 0.906141, 1.20498", \
            "0.549468, 0.654178, 0.698908, 0.765267, 0.872873, 1.05174, 1.35013" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037252, 0.108024, 0.158716, 0.244114, 0.388808, 0.631102, 1.03525", \
            "0.037262, 0.108013, 0.158643, 0.244055, 0.388745, 0.630943, 1.0351", \
            "0.037438, 0.108074, 0.158675, 0.244019, 0.388678, 0.630948, 1.03508", \
            "0.042375, 0.109573, 0.159382, 0.244301, 0.388771, 0.630946, 1.03504", \
            "0.053766, 0.115617, 0.164113, 0.247734, 0.390838, 0.631718, 1.03507", \
            "0.07271, 0.127225, 0.171936, 0.252556, 0.394297, 0.635079, 1.03777", \
            "0.097557, 0.150126, 0.18911, 0.263166, 0.399733, 0.637963, 1.0408" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0063583, 0.0069842, 0.0070612, 0.00710346, 0.00712694, 0.00714388, 0.00716109", \
            "0.006021, 0.00657136, 0.00668239, 0.0067604, 0.00680742, 0.00683474, 0.0068543", \
            "0.00581049, 0.00632618, 0.00645719, 0.00656585, 0.00664338, 0.00669279, 0.00672519", \
            "0.00566181, 0.00611874, 0.00625915, 0.00639274, 0.00650508, 0.00658752, 0.00664374", \
            "0.00573111, 0.00609798, 0.00623286, 0.00637323, 0.0065057, 0.00661635, 0.00670096", \
            "0.00619208, 0.00643235, 0.00655059, 0.00668565, 0.00682585, 0.00695529, 0.00706297", \
            "0.00737542, 0.00744516, 0.00753764, 0.00765699, 0.00779526, 0.00793971, 0.00807248" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122445, 0.0128796, 0.0129523, 0.0129974, 0.0130283, 0.0130537, 0.0130781", \
            "0.0119016, 0.0124847, 0.0125803, 0.0126447, 0.0126872, 0.0127178, 0.0127437", \
            "0.0117408, 0.0122928, 0.0124125, 0.0125037, 0.0125676, 0.0126121, 0.0126458", \
            "0.0116087, 0.0121202, 0.0122644, 0.0123904, 0.012489, 0.0125602, 0.0126113", \
            "0.0117089, 0.0121248, 0.0122721, 0.0124156, 0.0125401, 0.012638, 0.012713", \
            "0.0121828, 0.0124577, 0.012593, 0.0127401, 0.0128819, 0.0130023, 0.0130956", \
            "0.0133766, 0.013462, 0.0135732, 0.0137117, 0.0138631, 0.014008, 0.0141327" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 69.9832;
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
      value : 93.0229;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 76.0789;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 67.2025;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 76.0789;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 67.2025;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 40.3138;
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
      capacitance : 0.003475;
      rise_capacitance : 0.003478;
      rise_capacitance_range (0.002976, 0.004010);
      fall_capacitance : 0.003472;
      fall_capacitance_range (0.002967, 0.004007);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0011089, -0.00111454, -0.00111865, -0.00112973, -0.00121889, -0.00138264, -0.001519");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0024729, 0.00246005, 0.00244977, 0.00243172, 0.00243075, 0.00243594, 0.00244817");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003696;
      rise_capacitance : 0.003724;
      rise_capacitance_range (0.003320, 0.004178);
      fall_capacitance : 0.003667;
      fall_capacitance_range (0.003177, 0.004179);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00213036, -0.00213453, -0.00213341, -0.00213185, -0.00213179, -0.00212935, -0.00212521");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.003246, 0.00325346, 0.00325388, 0.00325335, 0.00325119, 0.00323403, 0.00322564");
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
            "0.069371, 0.143437, 0.192628, 0.27364, 0.409162, 0.634973, 1.01132", \
            "0.101653, 0.175771, 0.225175, 0.306363, 0.441999, 0.667848, 1.04421", \
            "0.127038, 0.201608, 0.251004, 0.332273, 0.468028, 0.693985, 1.0704", \
            "0.164026, 0.239651, 0.289266, 0.370436, 0.506165, 0.732138, 1.10858", \
            "0.211116, 0.290412, 0.33963, 0.420843, 0.556706, 0.782507, 1.15884", \
            "0.258325, 0.34954, 0.398186, 0.478592, 0.613784, 0.839524, 1.21582", \
            "0.28336, 0.400173, 0.450678, 0.529704, 0.663221, 0.887514, 1.26268" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027445, 0.127577, 0.198061, 0.315218, 0.511332, 0.838548, 1.38385", \
            "0.027712, 0.127539, 0.198007, 0.315193, 0.511245, 0.838459, 1.38374", \
            "0.029999, 0.127616, 0.198088, 0.315176, 0.511477, 0.838425, 1.38336", \
            "0.035219, 0.129172, 0.199037, 0.315652, 0.511493, 0.838419, 1.38336", \
            "0.047669, 0.132299, 0.200876, 0.316975, 0.512675, 0.839124, 1.38366", \
            "0.070225, 0.142722, 0.206247, 0.319519, 0.51444, 0.840715, 1.38472", \
            "0.105701, 0.172958, 0.226032, 0.329456, 0.519109, 0.843554, 1.38668" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080094, 0.142636, 0.181898, 0.24629, 0.353773, 0.532701, 0.830719", \
            "0.110671, 0.173455, 0.212827, 0.277304, 0.384844, 0.563803, 0.861852", \
            "0.135774, 0.199517, 0.238956, 0.303484, 0.411067, 0.590059, 0.888148", \
            "0.171439, 0.237586, 0.277576, 0.342204, 0.449697, 0.628644, 0.92672", \
            "0.215912, 0.287054, 0.326988, 0.391803, 0.499842, 0.678825, 0.976674", \
            "0.259377, 0.342849, 0.383374, 0.44773, 0.554919, 0.733771, 1.03219", \
            "0.279022, 0.385791, 0.430147, 0.495035, 0.600977, 0.778318, 1.07502" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026642, 0.099644, 0.151503, 0.238098, 0.383548, 0.626101, 1.0304", \
            "0.026854, 0.099638, 0.151499, 0.238035, 0.383458, 0.626028, 1.03028", \
            "0.029289, 0.10008, 0.151598, 0.238047, 0.383457, 0.625944, 1.03026", \
            "0.034899, 0.103144, 0.153702, 0.239177, 0.383735, 0.625993, 1.03023", \
            "0.047142, 0.108239, 0.157195, 0.241999, 0.385957, 0.62741, 1.03057", \
            "0.069666, 0.122352, 0.166418, 0.246884, 0.388873, 0.630169, 1.03294", \
            "0.104847, 0.155391, 0.191459, 0.262591, 0.397399, 0.634686, 1.03642" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00575253, 0.0061571, 0.0061744, 0.00617443, 0.00616666, 0.00615573, 0.00613939", \
            "0.00537027, 0.00579337, 0.00586618, 0.00591076, 0.00593056, 0.00593405, 0.00592638", \
            "0.00519969, 0.00559679, 0.00568853, 0.00575919, 0.00580345, 0.00582453, 0.00582862", \
            "0.0050749, 0.00541833, 0.0055177, 0.00560835, 0.00567924, 0.00572484, 0.00574759", \
            "0.00511188, 0.00536797, 0.0054629, 0.00556079, 0.00565071, 0.00572159, 0.00576845", \
            "0.00548335, 0.00561451, 0.00568293, 0.00576059, 0.00584796, 0.00593279, 0.00600117", \
            "0.00643564, 0.00642744, 0.00648779, 0.00656695, 0.00664491, 0.00669949, 0.00675044" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117579, 0.0121109, 0.0121228, 0.0121239, 0.0121203, 0.012115, 0.0121084", \
            "0.0113547, 0.0117626, 0.0118134, 0.0118412, 0.0118531, 0.011857, 0.0118582", \
            "0.0111677, 0.0115772, 0.0116514, 0.0117016, 0.0117304, 0.0117457, 0.0117558", \
            "0.0110501, 0.0114239, 0.0115163, 0.0115906, 0.0116422, 0.0116748, 0.0116987", \
            "0.011164, 0.0114205, 0.0115115, 0.0115996, 0.0116729, 0.0117262, 0.0117672", \
            "0.0116541, 0.011764, 0.0118207, 0.0118751, 0.0119277, 0.0119876, 0.0120441", \
            "0.0127515, 0.0127227, 0.0127759, 0.0128382, 0.0128884, 0.0128992, 0.0128869" \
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
            "0.068908, 0.142597, 0.191656, 0.272569, 0.408039, 0.633858, 1.01019", \
            "0.100891, 0.174785, 0.224075, 0.305168, 0.440733, 0.666593, 1.04294", \
            "0.125907, 0.200348, 0.249687, 0.330858, 0.466519, 0.692433, 1.06882", \
            "0.162362, 0.237855, 0.287411, 0.368558, 0.504233, 0.730141, 1.10653", \
            "0.208697, 0.287839, 0.337044, 0.418222, 0.55406, 0.779837, 1.15613", \
            "0.25484, 0.345607, 0.3943, 0.474714, 0.609899, 0.835637, 1.21193", \
            "0.278412, 0.394486, 0.444927, 0.524085, 0.657745, 0.882121, 1.25732" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027529, 0.12751, 0.198145, 0.315083, 0.511536, 0.838695, 1.38389", \
            "0.027898, 0.127457, 0.198105, 0.31503, 0.511484, 0.838644, 1.38384", \
            "0.029976, 0.12778, 0.198127, 0.315059, 0.511481, 0.838618, 1.38378", \
            "0.034951, 0.129147, 0.198972, 0.315705, 0.511448, 0.838208, 1.3829", \
            "0.046902, 0.132053, 0.200706, 0.316956, 0.512609, 0.838961, 1.38335", \
            "0.068787, 0.142121, 0.205867, 0.319144, 0.51418, 0.84043, 1.3844", \
            "0.103342, 0.171363, 0.224943, 0.329007, 0.518797, 0.843438, 1.38692" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07935, 0.141568, 0.180743, 0.245077, 0.352529, 0.531439, 0.829477", \
            "0.109645, 0.172181, 0.211494, 0.275909, 0.3834, 0.56233, 0.860395", \
            "0.134285, 0.197888, 0.237277, 0.301752, 0.409286, 0.588244, 0.886323", \
            "0.169236, 0.235182, 0.275118, 0.339758, 0.447212, 0.626127, 0.924195", \
            "0.212882, 0.283639, 0.323539, 0.388339, 0.496361, 0.675367, 0.973225", \
            "0.254908, 0.337765, 0.378233, 0.442585, 0.54979, 0.728645, 1.02706", \
            "0.272602, 0.37854, 0.422704, 0.487576, 0.59364, 0.771082, 1.06784" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026745, 0.099684, 0.151555, 0.23811, 0.38355, 0.626147, 1.0304", \
            "0.027067, 0.099632, 0.151506, 0.238052, 0.383491, 0.625987, 1.03032", \
            "0.029424, 0.10016, 0.151668, 0.238066, 0.383459, 0.626019, 1.03026", \
            "0.034607, 0.103078, 0.15371, 0.239203, 0.383776, 0.626003, 1.03025", \
            "0.046502, 0.107914, 0.156983, 0.241861, 0.385925, 0.627386, 1.0306", \
            "0.068401, 0.121695, 0.1659, 0.246633, 0.388714, 0.630057, 1.0329", \
            "0.102413, 0.15348, 0.190098, 0.261823, 0.397037, 0.634527, 1.03626" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00519591, 0.0054984, 0.00549037, 0.00547034, 0.00544797, 0.00542719, 0.00540417", \
            "0.00476879, 0.00513175, 0.00518457, 0.00520991, 0.00521305, 0.00520357, 0.00518639", \
            "0.00457459, 0.00492947, 0.00500483, 0.00505831, 0.00508621, 0.00509343, 0.00508682", \
            "0.0044336, 0.00474746, 0.00483471, 0.0049114, 0.00496771, 0.00499965, 0.00501095", \
            "0.00449532, 0.00469577, 0.00478007, 0.00486653, 0.00494361, 0.00500128, 0.00503581", \
            "0.00490761, 0.00498362, 0.00502664, 0.00507989, 0.00515218, 0.00522432, 0.00528024", \
            "0.0058724, 0.00583623, 0.005881, 0.00593956, 0.00598897, 0.00601625, 0.00605265" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124343, 0.0126762, 0.0126661, 0.0126507, 0.0126355, 0.0126224, 0.0126103", \
            "0.0119799, 0.012313, 0.0123436, 0.0123538, 0.0123519, 0.0123452, 0.0123377", \
            "0.0117824, 0.0121331, 0.0121887, 0.0122213, 0.0122352, 0.0122381, 0.0122373", \
            "0.0116505, 0.0119777, 0.0120553, 0.0121142, 0.0121511, 0.0121705, 0.0121812", \
            "0.0117711, 0.0119699, 0.0120436, 0.0121185, 0.0121791, 0.0122192, 0.0122454", \
            "0.0122977, 0.0123742, 0.0124092, 0.0124328, 0.012457, 0.0125002, 0.0125407", \
            "0.0133937, 0.0133564, 0.0134007, 0.0134484, 0.0134749, 0.0134511, 0.0134084" \
          );
        }
      }
    }
  }
}
