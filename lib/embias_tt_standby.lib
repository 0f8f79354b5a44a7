library (embias_tt_standby) {
  comment : "EMBIAS cells at tt_standby, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
    cell_leakage_power : 108.5510;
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
      value : 103.7063;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 79.3909;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 122.5089;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 78.8357;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 151.9496;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 114.9144;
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
      capacitance : 0.002687;
      rise_capacitance : 0.002775;
      rise_capacitance_range (0.002215, 0.003364);
      fall_capacitance : 0.002600;
      fall_capacitance_range (0.001836, 0.003368);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00211805, -0.00212754, -0.00214417, -0.00217235, -0.00220356, -0.00223256, -0.00225614");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00087857, 0.00087347, 0.000868, 0.0008629, 0.00085847, 0.00085447, 0.00085141");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002695;
      rise_capacitance : 0.002664;
      rise_capacitance_range (0.002593, 0.002745);
      fall_capacitance : 0.002725;
      fall_capacitance_range (0.002492, 0.002954);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00231146, -0.00231489, -0.00231557, -0.00231635, -0.00231645, -0.00231701, -0.00231742");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00202052, 0.00202502, 0.0020327, 0.00205566, 0.00209867, 0.00214803, 0.0021926");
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
            "0.101812, 0.18141, 0.232243, 0.315444, 0.454239, 0.685207, 1.06996", \
            "0.135181, 0.214388, 0.265357, 0.348679, 0.487506, 0.718426, 1.10309", \
            "0.168365, 0.247344, 0.298345, 0.381796, 0.520754, 0.751755, 1.13643", \
            "0.223179, 0.30346, 0.354364, 0.437781, 0.576766, 0.807877, 1.1926", \
            "0.303319, 0.387464, 0.438752, 0.522745, 0.661932, 0.893078, 1.27791", \
            "0.415139, 0.511699, 0.56356, 0.647821, 0.788038, 1.02079, 1.40652", \
            "0.568676, 0.692829, 0.748834, 0.835344, 0.977506, 1.21257, 1.60216" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036892, 0.135586, 0.206319, 0.324001, 0.521076, 0.849517, 1.39711", \
            "0.036851, 0.135425, 0.206133, 0.323795, 0.520889, 0.849362, 1.39701", \
            "0.037562, 0.135363, 0.206142, 0.323708, 0.520907, 0.8495, 1.39734", \
            "0.043855, 0.137055, 0.206798, 0.323544, 0.520849, 0.849652, 1.39769", \
            "0.056805, 0.141581, 0.210311, 0.326262, 0.522254, 0.849673, 1.3972", \
            "0.078491, 0.152229, 0.216482, 0.330359, 0.525895, 0.853177, 1.3993", \
            "0.108018, 0.176642, 0.233053, 0.339783, 0.531124, 0.857961, 1.40437" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089053, 0.155399, 0.196812, 0.264461, 0.37715, 0.564563, 0.87664", \
            "0.12109, 0.18788, 0.229435, 0.297163, 0.409867, 0.597257, 0.909294", \
            "0.153532, 0.220724, 0.262417, 0.330248, 0.443024, 0.630451, 0.94251", \
            "0.207016, 0.27785, 0.320009, 0.387997, 0.500888, 0.688396, 1.0005", \
            "0.29424, 0.371704, 0.415564, 0.485679, 0.600305, 0.788491, 1.10106", \
            "0.437478, 0.53028, 0.577331, 0.650595, 0.769251, 0.962794, 1.2793", \
            "0.680872, 0.801598, 0.856221, 0.936925, 1.06344, 1.26595, 1.59416" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030564, 0.102527, 0.153321, 0.237842, 0.379757, 0.616419, 1.01104", \
            "0.030705, 0.102478, 0.153264, 0.23774, 0.379663, 0.616322, 1.01092", \
            "0.032478, 0.102689, 0.15329, 0.237786, 0.379635, 0.616324, 1.01088", \
            "0.038168, 0.105628, 0.15506, 0.238319, 0.379668, 0.616326, 1.01082", \
            "0.047959, 0.110706, 0.159722, 0.242681, 0.382522, 0.617174, 1.01087", \
            "0.061978, 0.119444, 0.166237, 0.24803, 0.388549, 0.623329, 1.01463", \
            "0.078388, 0.134012, 0.177854, 0.256687, 0.395634, 0.631548, 1.02533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00774309, 0.00873656, 0.0090138, 0.00937644, 0.00993488, 0.0108495, 0.0123739", \
            "0.00764129, 0.00857002, 0.00889905, 0.00931061, 0.00989576, 0.0108156, 0.0123334", \
            "0.00761269, 0.00848942, 0.00884006, 0.00929021, 0.00991498, 0.0108617, 0.0123919", \
            "0.00770322, 0.00851968, 0.00887762, 0.00935626, 0.0100261, 0.0110168, 0.0125768", \
            "0.00805172, 0.00880623, 0.00915958, 0.00964894, 0.0103516, 0.0113909, 0.0129982", \
            "0.008925, 0.00962361, 0.0099733, 0.0104663, 0.0111859, 0.0122619, 0.013924", \
            "0.0107861, 0.0114185, 0.0117782, 0.0122843, 0.0130235, 0.0141346, 0.0158495" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0130322, 0.0148128, 0.015619, 0.016898, 0.0190067, 0.0225019, 0.028316", \
            "0.0130703, 0.0149412, 0.0158023, 0.0171162, 0.0192429, 0.0227455, 0.0285618", \
            "0.0135485, 0.0154574, 0.0163624, 0.0177159, 0.019871, 0.0233909, 0.0292168", \
            "0.0146503, 0.0166253, 0.0175895, 0.0190081, 0.0212195, 0.0247796, 0.0306308", \
            "0.0168175, 0.018923, 0.0199512, 0.0214608, 0.0237785, 0.027433, 0.033354", \
            "0.0208977, 0.0233063, 0.0244377, 0.026069, 0.0285384, 0.032379, 0.0384912", \
            "0.0283673, 0.0313314, 0.0326654, 0.0345215, 0.0372437, 0.0413774, 0.0478431" \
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
            "0.09479, 0.173861, 0.224647, 0.307912, 0.446778, 0.677815, 1.06261", \
            "0.127191, 0.20614, 0.256979, 0.340278, 0.479161, 0.71018, 1.09493", \
            "0.157512, 0.236395, 0.287303, 0.370662, 0.509563, 0.740616, 1.12536", \
            "0.208432, 0.288737, 0.339599, 0.422941, 0.561869, 0.792982, 1.17777", \
            "0.286416, 0.370815, 0.422054, 0.50566, 0.644663, 0.875741, 1.26057", \
            "0.399457, 0.494296, 0.546425, 0.630724, 0.770652, 1.00276, 1.38827", \
            "0.558673, 0.676128, 0.731686, 0.818051, 0.959896, 1.19442, 1.58317" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0368, 0.13545, 0.206201, 0.323781, 0.521024, 0.84966, 1.39754", \
            "0.036815, 0.135296, 0.206127, 0.323703, 0.52089, 0.849469, 1.39729", \
            "0.03785, 0.13558, 0.20612, 0.323549, 0.520808, 0.849624, 1.39768", \
            "0.04292, 0.136719, 0.206607, 0.323553, 0.520862, 0.849657, 1.39769", \
            "0.053031, 0.140924, 0.209221, 0.325341, 0.521376, 0.849579, 1.39743", \
            "0.071411, 0.15032, 0.215542, 0.329442, 0.524368, 0.852018, 1.39869", \
            "0.098041, 0.171075, 0.229922, 0.338416, 0.530224, 0.856661, 1.40291" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.089221, 0.155578, 0.197049, 0.264756, 0.377478, 0.5649, 0.876973", \
            "0.119744, 0.186368, 0.227914, 0.295669, 0.408416, 0.595845, 0.907905", \
            "0.147867, 0.215068, 0.25671, 0.324528, 0.437322, 0.624778, 0.936855", \
            "0.1947, 0.265386, 0.307479, 0.375448, 0.488342, 0.675866, 0.987987", \
            "0.27074, 0.347983, 0.391737, 0.461468, 0.575747, 0.763935, 1.07652", \
            "0.395304, 0.485137, 0.531877, 0.604743, 0.722827, 0.915574, 1.23172", \
            "0.604479, 0.716457, 0.769155, 0.847991, 0.972699, 1.17358, 1.50031" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030555, 0.102512, 0.153251, 0.237802, 0.379674, 0.616378, 1.01095", \
            "0.03067, 0.102521, 0.153264, 0.237774, 0.379655, 0.616338, 1.01084", \
            "0.032089, 0.102679, 0.15329, 0.237782, 0.3796, 0.616265, 1.0109", \
            "0.036696, 0.105028, 0.15462, 0.238239, 0.379626, 0.616264, 1.0109", \
            "0.044782, 0.110296, 0.159127, 0.241888, 0.381932, 0.617024, 1.01087", \
            "0.056701, 0.119177, 0.166516, 0.248127, 0.388038, 0.622658, 1.01414", \
            "0.072385, 0.133169, 0.17833, 0.257877, 0.396765, 0.632113, 1.02509" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00633125, 0.00722118, 0.00750697, 0.00789654, 0.008487, 0.0094291, 0.0109734", \
            "0.00622742, 0.00708859, 0.00739355, 0.00780169, 0.00840666, 0.00935829, 0.0109071", \
            "0.00626055, 0.00709903, 0.00742105, 0.00784894, 0.0084716, 0.00943645, 0.0109938", \
            "0.00641558, 0.00721863, 0.00755718, 0.00801032, 0.00865986, 0.0096474, 0.0112211", \
            "0.00681141, 0.00756776, 0.00791377, 0.00838897, 0.00907116, 0.0100927, 0.0116947", \
            "0.00765787, 0.00836859, 0.00871612, 0.00920396, 0.00991449, 0.0109769, 0.0126239", \
            "0.00934413, 0.0100024, 0.0103594, 0.0108609, 0.0115938, 0.0126971, 0.0144005" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138325, 0.0156081, 0.0164403, 0.0177429, 0.0198697, 0.0233774, 0.0291991", \
            "0.013902, 0.0157255, 0.0165811, 0.0179012, 0.0200401, 0.0235553, 0.0293817", \
            "0.0142346, 0.0161202, 0.017004, 0.018347, 0.0205025, 0.0240289, 0.0298625", \
            "0.0150033, 0.0169927, 0.0179332, 0.0193272, 0.0215222, 0.0250762, 0.0309282", \
            "0.0166312, 0.0187452, 0.0197653, 0.0212539, 0.0235443, 0.027178, 0.0330883", \
            "0.0198313, 0.0221773, 0.023295, 0.0249094, 0.0273543, 0.0311642, 0.0372501", \
            "0.0258119, 0.028577, 0.0298513, 0.031647, 0.0343093, 0.0383848, 0.0447959" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 63.0879;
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
      value : 88.3713;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 67.8324;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 69.2846;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 68.3877;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 49.1244;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 35.5269;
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
      capacitance : 0.003915;
      rise_capacitance : 0.003898;
      rise_capacitance_range (0.003713, 0.004076);
      fall_capacitance : 0.003932;
      fall_capacitance_range (0.003697, 0.004159);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00271949, -0.00272112, -0.00272348, -0.00272558, -0.00272663, -0.00272853, -0.00273524");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00248043, 0.00248221, 0.00248641, 0.0025, 0.00252438, 0.00255009, 0.00254963");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003530;
      rise_capacitance : 0.003560;
      rise_capacitance_range (0.003114, 0.004025);
      fall_capacitance : 0.003500;
      fall_capacitance_range (0.002951, 0.004074);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00231289, -0.00231413, -0.00231451, -0.00231442, -0.00231377, -0.00231166, -0.0023104");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00149489, 0.00149004, 0.00148116, 0.00147439, 0.00146772, 0.00145879, 0.00142732");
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
            "0.09163, 0.167737, 0.2172, 0.298464, 0.43426, 0.660327, 1.03692", \
            "0.122946, 0.19897, 0.248519, 0.329846, 0.465665, 0.691719, 1.06827", \
            "0.151546, 0.227703, 0.2773, 0.358699, 0.494591, 0.720672, 1.09724", \
            "0.197462, 0.275254, 0.32486, 0.406238, 0.542149, 0.768289, 1.1449", \
            "0.263209, 0.344672, 0.394318, 0.475765, 0.611662, 0.837615, 1.21414", \
            "0.346002, 0.437285, 0.48696, 0.568102, 0.703756, 0.92976, 1.30601", \
            "0.434544, 0.547319, 0.598711, 0.679612, 0.814604, 1.04003, 1.41613" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03009, 0.128076, 0.198371, 0.315413, 0.511645, 0.838583, 1.38352", \
            "0.030155, 0.128049, 0.198334, 0.315343, 0.511572, 0.838513, 1.38347", \
            "0.031267, 0.128151, 0.198318, 0.315394, 0.51148, 0.838275, 1.38296", \
            "0.035504, 0.129302, 0.198886, 0.315526, 0.511546, 0.838423, 1.38328", \
            "0.044648, 0.132328, 0.20089, 0.316799, 0.512183, 0.838387, 1.38294", \
            "0.061913, 0.140419, 0.205462, 0.319021, 0.513975, 0.839815, 1.38424", \
            "0.087522, 0.16083, 0.218417, 0.325855, 0.516742, 0.842097, 1.38616" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098443, 0.163046, 0.202593, 0.267206, 0.374906, 0.554066, 0.852398", \
            "0.126925, 0.191595, 0.231202, 0.295856, 0.403568, 0.58272, 0.881037", \
            "0.152331, 0.21745, 0.257143, 0.32186, 0.429618, 0.6088, 0.90714", \
            "0.191729, 0.25953, 0.29959, 0.364314, 0.472063, 0.651262, 0.949633", \
            "0.245643, 0.318032, 0.358487, 0.423638, 0.531778, 0.710819, 1.00901", \
            "0.308842, 0.391307, 0.432708, 0.498033, 0.605966, 0.785284, 1.08384", \
            "0.368452, 0.469965, 0.514354, 0.580846, 0.688803, 0.8679, 1.16621" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027926, 0.099883, 0.151454, 0.23775, 0.383031, 0.625509, 1.02978", \
            "0.028015, 0.099904, 0.151435, 0.237721, 0.382997, 0.625448, 1.02972", \
            "0.029253, 0.100065, 0.151503, 0.237738, 0.382998, 0.625446, 1.02971", \
            "0.03338, 0.102277, 0.152839, 0.238341, 0.383077, 0.625444, 1.02971", \
            "0.041608, 0.10664, 0.156051, 0.24073, 0.384707, 0.62629, 1.0298", \
            "0.056431, 0.116096, 0.162451, 0.244455, 0.387135, 0.62845, 1.03157", \
            "0.078787, 0.135768, 0.177046, 0.253429, 0.391728, 0.630948, 1.03387" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00444578, 0.00493078, 0.00498603, 0.00502171, 0.00504634, 0.00506554, 0.00508148", \
            "0.00423339, 0.00469882, 0.00477992, 0.00483689, 0.00487412, 0.00489884, 0.00491671", \
            "0.00410491, 0.00455321, 0.00465211, 0.00473005, 0.00478531, 0.00482216, 0.00484723", \
            "0.00398782, 0.00438736, 0.0044978, 0.00459664, 0.00467612, 0.00473404, 0.00477431", \
            "0.00395703, 0.00427762, 0.00438789, 0.00449813, 0.00459735, 0.0046769, 0.00473645", \
            "0.00415164, 0.00435659, 0.00445272, 0.00456094, 0.00467123, 0.0047699, 0.00484972", \
            "0.00482525, 0.00486582, 0.00493771, 0.00503075, 0.00513865, 0.0052507, 0.00535382" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124097, 0.012904, 0.0129524, 0.012987, 0.0130149, 0.0130401, 0.0130647", \
            "0.0121996, 0.0127003, 0.0127687, 0.0128167, 0.0128518, 0.0128805, 0.0129072", \
            "0.0120591, 0.012573, 0.0126628, 0.0127295, 0.0127782, 0.0128155, 0.0128476", \
            "0.0119324, 0.0124219, 0.0125327, 0.012623, 0.0126927, 0.0127469, 0.012792", \
            "0.0119199, 0.0123405, 0.0124647, 0.0125764, 0.0126674, 0.0127371, 0.0127934", \
            "0.0121873, 0.0124968, 0.0126198, 0.0127455, 0.01286, 0.0129534, 0.0130267", \
            "0.0130511, 0.0132159, 0.013325, 0.0134527, 0.0135868, 0.0137123, 0.0138216" \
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
            "0.093927, 0.170214, 0.219642, 0.300846, 0.436582, 0.662605, 1.03917", \
            "0.125647, 0.201675, 0.251225, 0.332531, 0.468289, 0.694249, 1.07074", \
            "0.156258, 0.232326, 0.28192, 0.363328, 0.499149, 0.725166, 1.10167", \
            "0.203277, 0.280974, 0.330575, 0.411923, 0.547814, 0.773896, 1.15044", \
            "0.267077, 0.348167, 0.397715, 0.479313, 0.615345, 0.841226, 1.21769", \
            "0.343473, 0.435335, 0.48444, 0.565275, 0.700921, 0.927183, 1.3037", \
            "0.41961, 0.534684, 0.585211, 0.665163, 0.79967, 1.02497, 1.40122" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030135, 0.128156, 0.198478, 0.315515, 0.511757, 0.838695, 1.38363", \
            "0.030169, 0.128091, 0.198265, 0.315421, 0.511413, 0.838091, 1.38318", \
            "0.031477, 0.128134, 0.198332, 0.315288, 0.511372, 0.838549, 1.38382", \
            "0.036945, 0.129753, 0.199113, 0.31564, 0.511392, 0.838046, 1.38304", \
            "0.048611, 0.132942, 0.201397, 0.31745, 0.512692, 0.839035, 1.38376", \
            "0.068309, 0.14175, 0.206063, 0.319676, 0.514858, 0.841083, 1.38508", \
            "0.095405, 0.164729, 0.220274, 0.326546, 0.517414, 0.842745, 1.38689" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098667, 0.163292, 0.202804, 0.26738, 0.375057, 0.554215, 0.852581", \
            "0.127136, 0.191734, 0.231336, 0.295954, 0.403628, 0.582753, 0.881068", \
            "0.155126, 0.220174, 0.259883, 0.324596, 0.432338, 0.611497, 0.909826", \
            "0.196292, 0.264015, 0.304254, 0.368966, 0.476683, 0.655857, 0.954212", \
            "0.249975, 0.321682, 0.361966, 0.427256, 0.535923, 0.71499, 1.01314", \
            "0.310193, 0.392216, 0.432782, 0.497579, 0.605431, 0.785077, 1.08439", \
            "0.362758, 0.464872, 0.50803, 0.573162, 0.680346, 0.859235, 1.15775" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027967, 0.099947, 0.151525, 0.237831, 0.383129, 0.625597, 1.02989", \
            "0.028069, 0.099905, 0.151449, 0.237731, 0.383005, 0.625449, 1.02974", \
            "0.029579, 0.100097, 0.151513, 0.237737, 0.382997, 0.625441, 1.02971", \
            "0.035107, 0.10311, 0.153494, 0.238709, 0.383117, 0.625474, 1.02967", \
            "0.045908, 0.107396, 0.156812, 0.241923, 0.385878, 0.62706, 1.02985", \
            "0.063595, 0.117609, 0.162995, 0.244946, 0.388133, 0.630048, 1.03304", \
            "0.08759, 0.13911, 0.178247, 0.253544, 0.391996, 0.631859, 1.0354" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00574889, 0.00625626, 0.00629414, 0.00630466, 0.00630409, 0.00630293, 0.0063057", \
            "0.00544644, 0.00590835, 0.00599171, 0.00604171, 0.00606255, 0.00606727, 0.00606795", \
            "0.00521764, 0.00565392, 0.00575858, 0.00583952, 0.00588942, 0.00591345, 0.0059239", \
            "0.00502718, 0.00540441, 0.00551641, 0.00561951, 0.00570114, 0.00575479, 0.00578555", \
            "0.00500306, 0.0052935, 0.00540061, 0.00550972, 0.00561006, 0.00568978, 0.00574548", \
            "0.00529617, 0.00546167, 0.00555261, 0.00565686, 0.00576467, 0.00586246, 0.00594103", \
            "0.00615734, 0.00614322, 0.00620842, 0.00629664, 0.00640115, 0.00651203, 0.00661423" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117847, 0.0122641, 0.0122906, 0.012304, 0.0123144, 0.0123269, 0.0123427", \
            "0.0113514, 0.0118303, 0.0118928, 0.0119301, 0.0119527, 0.0119697, 0.0119865", \
            "0.011127, 0.0116185, 0.011712, 0.0117783, 0.0118218, 0.0118514, 0.0118752", \
            "0.0110315, 0.0114722, 0.0115847, 0.0116781, 0.0117487, 0.0118002, 0.0118396", \
            "0.0111143, 0.0114877, 0.0116096, 0.0117233, 0.0118172, 0.0118875, 0.0119408", \
            "0.0116183, 0.0118725, 0.0119879, 0.0121094, 0.0122229, 0.012316, 0.0123864", \
            "0.012795, 0.0128938, 0.0129946, 0.0131167, 0.0132478, 0.0133724, 0.0134807" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 53.1440;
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
      value : 71.3919;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 57.7521;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 50.0691;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 57.7521;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 50.0691;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 31.8296;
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
      capacitance : 0.002668;
      rise_capacitance : 0.002675;
      rise_capacitance_range (0.002327, 0.003012);
      fall_capacitance : 0.002661;
      fall_capacitance_range (0.002305, 0.003031);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0009533, -0.00098439, -0.00099823, -0.00101552, -0.0010449, -0.00112793, -0.0012166");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00170626, 0.00168247, 0.00167671, 0.00165976, 0.00165292, 0.00167193, 0.00174");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002903;
      rise_capacitance : 0.002925;
      rise_capacitance_range (0.002658, 0.003206);
      fall_capacitance : 0.002880;
      fall_capacitance_range (0.002545, 0.003229);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0018319, -0.00183327, -0.00183305, -0.00183129, -0.0018334, -0.0018307, -0.00182799");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00254878, 0.00255579, 0.00255841, 0.00256252, 0.00256342, 0.00256688, 0.0025657");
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
            "0.082878, 0.159348, 0.208724, 0.289878, 0.425537, 0.651462, 1.02787", \
            "0.116191, 0.192497, 0.242011, 0.323311, 0.459051, 0.684969, 1.06137", \
            "0.145677, 0.222117, 0.271655, 0.353022, 0.488845, 0.714829, 1.09128", \
            "0.190436, 0.268832, 0.318347, 0.399584, 0.535343, 0.761306, 1.13774", \
            "0.251408, 0.334722, 0.384121, 0.46538, 0.601135, 0.826847, 1.20315", \
            "0.322366, 0.419573, 0.468786, 0.549234, 0.684331, 0.909951, 1.28607", \
            "0.386111, 0.510565, 0.562839, 0.642511, 0.775946, 1.0002, 1.37545" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028775, 0.12703, 0.197443, 0.314335, 0.510683, 0.837801, 1.38298", \
            "0.028933, 0.127121, 0.197284, 0.314453, 0.510372, 0.837266, 1.38238", \
            "0.030835, 0.127225, 0.197306, 0.314463, 0.510484, 0.837198, 1.38203", \
            "0.036958, 0.128977, 0.198253, 0.314717, 0.510312, 0.837453, 1.38265", \
            "0.05008, 0.133434, 0.201073, 0.316568, 0.5117, 0.837692, 1.38193", \
            "0.073251, 0.14582, 0.20798, 0.320113, 0.51383, 0.839949, 1.38387", \
            "0.10863, 0.178029, 0.229894, 0.331289, 0.519081, 0.843065, 1.38612" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.084114, 0.148376, 0.187801, 0.252282, 0.359825, 0.538792, 0.836883", \
            "0.11547, 0.179827, 0.21934, 0.283881, 0.391463, 0.570454, 0.868566", \
            "0.142326, 0.207345, 0.24691, 0.311501, 0.419123, 0.598147, 0.896283", \
            "0.181429, 0.249248, 0.289288, 0.353845, 0.461372, 0.640345, 0.938456", \
            "0.231423, 0.304914, 0.345019, 0.409871, 0.517868, 0.696705, 0.994569", \
            "0.282284, 0.369467, 0.410423, 0.474938, 0.582152, 0.76099, 1.05934", \
            "0.309935, 0.422027, 0.467288, 0.532674, 0.63862, 0.81591, 1.11274" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026379, 0.098795, 0.150457, 0.236854, 0.382207, 0.624701, 1.02897", \
            "0.026456, 0.098806, 0.150442, 0.236833, 0.382185, 0.624682, 1.02893", \
            "0.028599, 0.09906, 0.150539, 0.236849, 0.382171, 0.624659, 1.02893", \
            "0.034447, 0.102159, 0.152411, 0.237745, 0.382293, 0.624676, 1.02889", \
            "0.046902, 0.10781, 0.156448, 0.24082, 0.384522, 0.625905, 1.02912", \
            "0.069574, 0.122617, 0.165922, 0.245939, 0.387657, 0.628799, 1.03148", \
            "0.105877, 0.157061, 0.192214, 0.262223, 0.395928, 0.632725, 1.03471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00522465, 0.00568498, 0.00573184, 0.00575638, 0.00576763, 0.00577175, 0.00576993", \
            "0.00504443, 0.00546867, 0.00555018, 0.00560608, 0.00563784, 0.00565255, 0.00565605", \
            "0.00492909, 0.00531835, 0.00541264, 0.00548863, 0.00554023, 0.00556938, 0.0055821", \
            "0.00483916, 0.0051676, 0.00526529, 0.00535602, 0.00542939, 0.00547952, 0.00550828", \
            "0.00484555, 0.00508498, 0.00517604, 0.00527021, 0.005358, 0.00542869, 0.00547774", \
            "0.00507454, 0.00517743, 0.00524922, 0.00533364, 0.00542324, 0.00550612, 0.00557344", \
            "0.00571963, 0.00559768, 0.0056431, 0.00570846, 0.00578635, 0.00587111, 0.00595049" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00937732, 0.00977267, 0.00979927, 0.00981258, 0.00981843, 0.00982034, 0.00981988", \
            "0.00917678, 0.00958929, 0.00964457, 0.00967788, 0.00969562, 0.00970471, 0.00971034", \
            "0.00906215, 0.00946575, 0.00954052, 0.00959292, 0.00962523, 0.00964417, 0.00965702", \
            "0.008985, 0.00934397, 0.00943304, 0.00950558, 0.00955727, 0.00959104, 0.00961506", \
            "0.00903102, 0.00929156, 0.00938387, 0.00947106, 0.00954328, 0.00959649, 0.00963626", \
            "0.0093519, 0.00943528, 0.00950016, 0.00957253, 0.00964792, 0.00971633, 0.00977238", \
            "0.0101396, 0.0100001, 0.0100404, 0.0100944, 0.0101467, 0.0101801, 0.0102087" \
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
            "0.082226, 0.158324, 0.207601, 0.288684, 0.424278, 0.650114, 1.02647", \
            "0.115256, 0.19133, 0.24074, 0.32194, 0.457564, 0.683471, 1.05985", \
            "0.144371, 0.220739, 0.270193, 0.351456, 0.487174, 0.713131, 1.08954", \
            "0.188484, 0.266737, 0.31624, 0.397426, 0.533125, 0.759095, 1.13553", \
            "0.248638, 0.33181, 0.38118, 0.462412, 0.598182, 0.82386, 1.20013", \
            "0.31839, 0.415027, 0.464268, 0.544783, 0.679955, 0.905652, 1.28173", \
            "0.38055, 0.50393, 0.556039, 0.635818, 0.769424, 0.99382, 1.36916" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028869, 0.127145, 0.197334, 0.31451, 0.510527, 0.837229, 1.38211", \
            "0.028936, 0.12697, 0.197421, 0.314241, 0.510593, 0.837753, 1.38301", \
            "0.030829, 0.127185, 0.197448, 0.314258, 0.510627, 0.837772, 1.38299", \
            "0.036747, 0.128726, 0.198327, 0.314582, 0.51063, 0.837765, 1.38298", \
            "0.049263, 0.13303, 0.200889, 0.316446, 0.511557, 0.837653, 1.38224", \
            "0.071444, 0.144952, 0.207472, 0.319641, 0.513978, 0.839748, 1.38373", \
            "0.105681, 0.17562, 0.228147, 0.33022, 0.51845, 0.842721, 1.3857" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.083139, 0.147065, 0.18641, 0.25083, 0.358333, 0.537281, 0.835388", \
            "0.114184, 0.178289, 0.217737, 0.282218, 0.389751, 0.568715, 0.866827", \
            "0.1404, 0.205335, 0.244833, 0.309359, 0.416926, 0.595909, 0.894044", \
            "0.178335, 0.245963, 0.285982, 0.350527, 0.45801, 0.636947, 0.935046", \
            "0.226717, 0.299898, 0.339971, 0.404807, 0.512788, 0.691664, 0.989524", \
            "0.275323, 0.361735, 0.402624, 0.467141, 0.574382, 0.753245, 1.05162", \
            "0.299345, 0.410487, 0.455552, 0.520885, 0.626937, 0.804324, 1.10121" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026341, 0.098851, 0.150482, 0.236865, 0.382216, 0.624728, 1.02896", \
            "0.02655, 0.098842, 0.150459, 0.236806, 0.382144, 0.624705, 1.02893", \
            "0.028737, 0.099155, 0.150577, 0.236867, 0.382187, 0.624673, 1.02894", \
            "0.034253, 0.102157, 0.152449, 0.237803, 0.382331, 0.624686, 1.0289", \
            "0.046082, 0.107458, 0.156207, 0.240662, 0.38447, 0.625946, 1.02915", \
            "0.067904, 0.121563, 0.165281, 0.245499, 0.387356, 0.628581, 1.03144", \
            "0.103294, 0.155181, 0.190745, 0.261323, 0.395483, 0.632484, 1.0345" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00460083, 0.00497211, 0.00498966, 0.00498988, 0.00498298, 0.00497481, 0.00496554", \
            "0.00439501, 0.00475865, 0.00481798, 0.00485199, 0.0048645, 0.0048643, 0.00485774", \
            "0.00425656, 0.00460441, 0.00468131, 0.00473851, 0.00477184, 0.00478542, 0.00478664", \
            "0.00414749, 0.00444944, 0.00453441, 0.0046101, 0.00466744, 0.00470239, 0.00471864", \
            "0.00413425, 0.00435629, 0.00443941, 0.00452323, 0.00459852, 0.00465585, 0.00469222", \
            "0.00437197, 0.00444266, 0.00450822, 0.00458648, 0.00466887, 0.00474053, 0.00479616", \
            "0.00509182, 0.0049325, 0.00495546, 0.00499552, 0.00505066, 0.00512005, 0.00518862" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100665, 0.0103509, 0.0103537, 0.0103491, 0.0103424, 0.0103357, 0.0103289", \
            "0.00984403, 0.0101763, 0.0102095, 0.0102237, 0.0102263, 0.0102238, 0.0102197", \
            "0.0097001, 0.010046, 0.0101012, 0.0101349, 0.0101512, 0.0101569, 0.010158", \
            "0.00960708, 0.00992462, 0.00999803, 0.0100542, 0.0100903, 0.01011, 0.0101202", \
            "0.00967078, 0.00987422, 0.00995245, 0.0100256, 0.0100834, 0.0101221, 0.010146", \
            "0.0100197, 0.0100706, 0.010112, 0.010154, 0.0102058, 0.0102587, 0.0102984", \
            "0.010817, 0.0106764, 0.0107081, 0.0107465, 0.010773, 0.0107711, 0.0107692" \
          );
        }
      }
    }
  }
}
