library (embias_ss_standby) {
  comment : "EMBIAS cells at ss_standby, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VBN, -0.4);
  voltage_map (VBP, 1.28);
  operating_conditions (ss_standby) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_standby;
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
    cell_leakage_power : 563.3434;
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
      value : 452.6302;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 463.0666;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 938.3230;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 461.3137;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 583.9492;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 480.7779;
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
      capacitance : 0.002603;
      rise_capacitance : 0.002687;
      rise_capacitance_range (0.002146, 0.003247);
      fall_capacitance : 0.002519;
      fall_capacitance_range (0.001805, 0.003244);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00160201, -0.00160964, -0.00161683, -0.00163152, -0.0016534, -0.00167925, -0.00170344");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00069926, 0.00069468, 0.00069263, 0.00068967, 0.00068667, 0.00068381, 0.00068161");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002593;
      rise_capacitance : 0.002561;
      rise_capacitance_range (0.002482, 0.002647);
      fall_capacitance : 0.002625;
      fall_capacitance_range (0.002410, 0.002862);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00175019, -0.00175853, -0.00176108, -0.0017637, -0.00176724, -0.00177022, -0.00177181");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00158708, 0.0015887, 0.00159076, 0.00159758, 0.00161524, 0.00164626, 0.00168563");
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
            "0.161566, 0.280585, 0.356356, 0.480362, 0.687233, 1.03148, 1.60489", \
            "0.195456, 0.314201, 0.390079, 0.514131, 0.720936, 1.06506, 1.63835", \
            "0.22988, 0.348276, 0.424244, 0.548444, 0.755326, 1.09945, 1.67271", \
            "0.298831, 0.41692, 0.492868, 0.617221, 0.824254, 1.16847, 1.74173", \
            "0.410976, 0.532769, 0.608734, 0.732852, 0.939876, 1.28417, 1.85749", \
            "0.576602, 0.709676, 0.78626, 0.911332, 1.11936, 1.46368, 2.037", \
            "0.815847, 0.980292, 1.05963, 1.18606, 1.39563, 1.74319, 2.31969" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056055, 0.200885, 0.304699, 0.477959, 0.768098, 1.25208, 2.05856", \
            "0.055996, 0.200641, 0.304541, 0.477665, 0.767667, 1.25156, 2.05856", \
            "0.056131, 0.2005, 0.304461, 0.477381, 0.767655, 1.25157, 2.05844", \
            "0.058398, 0.20043, 0.304429, 0.477218, 0.767712, 1.25174, 2.0581", \
            "0.071683, 0.20448, 0.306426, 0.477872, 0.767465, 1.2513, 2.05808", \
            "0.098281, 0.214794, 0.313432, 0.483399, 0.771319, 1.25334, 2.05758", \
            "0.140216, 0.241245, 0.33018, 0.492782, 0.778424, 1.25942, 2.06308" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13014, 0.236965, 0.304942, 0.416404, 0.602368, 0.91184, 1.42728", \
            "0.161289, 0.268554, 0.336638, 0.448128, 0.634051, 0.943454, 1.45884", \
            "0.194364, 0.301929, 0.370212, 0.481835, 0.667832, 0.977265, 1.49264", \
            "0.254109, 0.36339, 0.431802, 0.543585, 0.729701, 1.03919, 1.55459", \
            "0.348342, 0.463338, 0.53347, 0.645971, 0.832354, 1.14205, 1.65758", \
            "0.496449, 0.624069, 0.69622, 0.812014, 1.00257, 1.31477, 1.83169", \
            "0.733271, 0.889074, 0.966984, 1.08837, 1.2852, 1.60651, 2.13357" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046635, 0.166778, 0.25163, 0.39274, 0.62935, 1.02389, 1.68145", \
            "0.046624, 0.166637, 0.251543, 0.392563, 0.629167, 1.02369, 1.68135", \
            "0.047047, 0.166709, 0.251521, 0.392581, 0.629134, 1.02367, 1.68119", \
            "0.052085, 0.167464, 0.251704, 0.392509, 0.629128, 1.02354, 1.68126", \
            "0.062524, 0.173742, 0.256215, 0.395092, 0.629602, 1.02362, 1.68121", \
            "0.080381, 0.18199, 0.263297, 0.402341, 0.636165, 1.02725, 1.68158", \
            "0.105917, 0.198132, 0.275105, 0.410927, 0.64515, 1.03834, 1.69114" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00628023, 0.00699843, 0.00719195, 0.00744517, 0.00783565, 0.00847554, 0.00952894", \
            "0.00622837, 0.0069375, 0.00715631, 0.00742605, 0.00781877, 0.00845095, 0.00949387", \
            "0.00618625, 0.00685471, 0.00709308, 0.00738905, 0.00780245, 0.00844466, 0.00949011", \
            "0.00618284, 0.0068104, 0.00706226, 0.00738697, 0.00783374, 0.00850063, 0.00955918", \
            "0.00630781, 0.0068978, 0.00715303, 0.00749528, 0.00797411, 0.00867666, 0.00976346", \
            "0.0066818, 0.00724442, 0.00749913, 0.00784885, 0.0083492, 0.00908705, 0.010215", \
            "0.00756482, 0.00811452, 0.00837656, 0.00873649, 0.00925369, 0.0100195, 0.0111923" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0101012, 0.0113056, 0.0118449, 0.0127035, 0.0141224, 0.0164767, 0.0203945", \
            "0.0100115, 0.0112779, 0.0118407, 0.0127108, 0.014133, 0.0164868, 0.020403", \
            "0.0101218, 0.011417, 0.0120094, 0.0129028, 0.0143396, 0.0167011, 0.0206212", \
            "0.0105327, 0.01186, 0.0124892, 0.0134195, 0.014885, 0.0172648, 0.0211953", \
            "0.0114444, 0.0128127, 0.0134827, 0.0144658, 0.015983, 0.0184028, 0.0223599", \
            "0.0132479, 0.0147251, 0.0154373, 0.0164795, 0.0180758, 0.0205799, 0.0246073", \
            "0.0165948, 0.0183118, 0.0191044, 0.0202377, 0.0219424, 0.0245814, 0.0287669" \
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
            "0.14974, 0.268037, 0.343782, 0.467878, 0.674825, 1.01914, 1.59265", \
            "0.185162, 0.30329, 0.379011, 0.503039, 0.709929, 1.05415, 1.62748", \
            "0.219051, 0.337064, 0.412867, 0.536969, 0.743879, 1.08809, 1.66145", \
            "0.284363, 0.402422, 0.478247, 0.602441, 0.809439, 1.15371, 1.7271", \
            "0.393399, 0.515097, 0.590876, 0.714924, 0.921893, 1.26618, 1.83947", \
            "0.562505, 0.694013, 0.770681, 0.895373, 1.10271, 1.44704, 2.02049", \
            "0.817006, 0.972417, 1.05166, 1.17802, 1.38714, 1.73375, 2.30909" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.056084, 0.200601, 0.304611, 0.477519, 0.767873, 1.25181, 2.0586", \
            "0.0559, 0.200554, 0.304255, 0.477514, 0.76769, 1.25172, 2.05806", \
            "0.056101, 0.200474, 0.304368, 0.477276, 0.767465, 1.25132, 2.05822", \
            "0.058211, 0.200628, 0.304393, 0.477267, 0.767423, 1.25126, 2.05816", \
            "0.068606, 0.20352, 0.305725, 0.477679, 0.767757, 1.25181, 2.0578", \
            "0.088809, 0.212916, 0.311798, 0.48166, 0.769707, 1.25235, 2.05778", \
            "0.124237, 0.234329, 0.326306, 0.490845, 0.775979, 1.25759, 2.06056" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.130081, 0.236907, 0.304995, 0.416544, 0.60256, 0.912046, 1.42747", \
            "0.162405, 0.269407, 0.337539, 0.449105, 0.63511, 0.944563, 1.45995", \
            "0.192172, 0.29949, 0.367701, 0.479341, 0.665388, 0.97486, 1.49026", \
            "0.245835, 0.354879, 0.423233, 0.534973, 0.721099, 1.03063, 1.54606", \
            "0.331016, 0.446311, 0.515856, 0.628189, 0.814558, 1.12426, 1.63981", \
            "0.464674, 0.592115, 0.664224, 0.779551, 0.969102, 1.28094, 1.79782", \
            "0.67709, 0.828274, 0.905614, 1.0262, 1.22196, 1.54189, 2.06724" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046584, 0.166709, 0.251545, 0.39265, 0.629261, 1.0238, 1.68139", \
            "0.04663, 0.166671, 0.251494, 0.392573, 0.629151, 1.02368, 1.68124", \
            "0.04689, 0.166644, 0.251518, 0.392509, 0.629126, 1.02359, 1.68128", \
            "0.051115, 0.16734, 0.251662, 0.392583, 0.629121, 1.02364, 1.68117", \
            "0.059864, 0.172339, 0.255032, 0.39419, 0.629489, 1.02353, 1.68126", \
            "0.075234, 0.181741, 0.262761, 0.400861, 0.634608, 1.02621, 1.68156", \
            "0.098274, 0.198134, 0.275827, 0.411416, 0.644642, 1.03652, 1.68977" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052207, 0.00586474, 0.0060661, 0.00633908, 0.00675188, 0.00741101, 0.00847941", \
            "0.00512352, 0.00575554, 0.0059622, 0.00623974, 0.00665513, 0.00731389, 0.00837963", \
            "0.00510852, 0.00572891, 0.00594575, 0.00623352, 0.00665702, 0.00732087, 0.00838949", \
            "0.0051544, 0.00575673, 0.00598752, 0.00629212, 0.00673104, 0.00740627, 0.00848279", \
            "0.00532416, 0.00590366, 0.00614632, 0.00647067, 0.00693182, 0.00762642, 0.00871849", \
            "0.00572769, 0.00628369, 0.00653291, 0.00687306, 0.0073591, 0.00808181, 0.00920114", \
            "0.00656284, 0.00710598, 0.00736114, 0.00771353, 0.00822266, 0.00897712, 0.0101368" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0107608, 0.0119631, 0.0125224, 0.0133987, 0.0148309, 0.0171942, 0.0211175", \
            "0.0106862, 0.0119144, 0.0124828, 0.0133655, 0.014802, 0.0171678, 0.0210926", \
            "0.0107782, 0.012036, 0.0126186, 0.0135124, 0.0149566, 0.0173276, 0.0212557", \
            "0.0110671, 0.0123841, 0.0129941, 0.013911, 0.0153724, 0.0177551, 0.021691", \
            "0.0117411, 0.0131239, 0.0137796, 0.0147424, 0.0162425, 0.0186536, 0.0226089", \
            "0.0131464, 0.0146286, 0.0153402, 0.0163741, 0.0179536, 0.02044, 0.0244561", \
            "0.0159057, 0.0175782, 0.0183603, 0.0194822, 0.0211721, 0.0237909, 0.0279541" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 480.7153;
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
      value : 386.3230;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 402.6735;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 510.8786;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 404.4383;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 756.8224;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 423.1561;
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
      capacitance : 0.003787;
      rise_capacitance : 0.003771;
      rise_capacitance_range (0.003591, 0.003950);
      fall_capacitance : 0.003803;
      fall_capacitance_range (0.003578, 0.004023);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00208338, -0.00208376, -0.00208567, -0.00208656, -0.00208755, -0.0020884, -0.00208828");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00192974, 0.00193002, 0.00193128, 0.00193542, 0.00194653, 0.00196354, 0.00197946");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003416;
      rise_capacitance : 0.003446;
      rise_capacitance_range (0.003018, 0.003891);
      fall_capacitance : 0.003385;
      fall_capacitance_range (0.002867, 0.003926);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00175842, -0.00175983, -0.00176014, -0.00175945, -0.00175926, -0.00175696, -0.00175437");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00118048, 0.00117832, 0.00117608, 0.00117074, 0.00116695, 0.00116252, 0.00115089");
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
            "0.145246, 0.259122, 0.332854, 0.454103, 0.656649, 0.993853, 1.55558", \
            "0.179715, 0.29348, 0.367263, 0.488486, 0.690998, 1.02813, 1.58968", \
            "0.212353, 0.326064, 0.399933, 0.521241, 0.723807, 1.06096, 1.62251", \
            "0.274046, 0.388149, 0.462084, 0.583498, 0.786165, 1.12339, 1.68498", \
            "0.372644, 0.490368, 0.564421, 0.685675, 0.888236, 1.22544, 1.78715", \
            "0.514877, 0.641631, 0.715712, 0.837009, 1.03963, 1.37643, 1.93786", \
            "0.700587, 0.850537, 0.925491, 1.04631, 1.24822, 1.58485, 2.14593" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046442, 0.189869, 0.293649, 0.465736, 0.754652, 1.23622, 2.03901", \
            "0.046396, 0.190041, 0.293477, 0.465656, 0.754716, 1.23646, 2.03838", \
            "0.046493, 0.190026, 0.293465, 0.465626, 0.754679, 1.23641, 2.03835", \
            "0.048969, 0.19021, 0.293489, 0.465632, 0.754669, 1.2364, 2.03827", \
            "0.057743, 0.192973, 0.294946, 0.465988, 0.754522, 1.23608, 2.03861", \
            "0.076677, 0.200413, 0.299386, 0.469109, 0.756143, 1.23661, 2.03883", \
            "0.111465, 0.22066, 0.311642, 0.475406, 0.760293, 1.23971, 2.04083" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146699, 0.252965, 0.319735, 0.42919, 0.611818, 0.915712, 1.42178", \
            "0.177598, 0.283935, 0.35072, 0.460168, 0.642763, 0.946604, 1.45261", \
            "0.205637, 0.3121, 0.378973, 0.488486, 0.671122, 0.974984, 1.48101", \
            "0.255507, 0.363386, 0.430396, 0.540035, 0.722764, 1.0267, 1.53279", \
            "0.328569, 0.441047, 0.50866, 0.618518, 0.801097, 1.10497, 1.61107", \
            "0.421287, 0.542806, 0.610908, 0.721011, 0.904107, 1.20812, 1.71377", \
            "0.513883, 0.656147, 0.726042, 0.83634, 1.019, 1.32283, 1.82896" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044409, 0.166114, 0.253475, 0.399213, 0.644147, 1.05271, 1.73363", \
            "0.044392, 0.166093, 0.253434, 0.399141, 0.644041, 1.05259, 1.73343", \
            "0.044604, 0.166113, 0.253434, 0.399143, 0.644039, 1.05258, 1.73343", \
            "0.047914, 0.166717, 0.253629, 0.399211, 0.644079, 1.05257, 1.73348", \
            "0.056254, 0.171187, 0.256537, 0.400749, 0.644617, 1.05251, 1.73345", \
            "0.073261, 0.179507, 0.26221, 0.404772, 0.647603, 1.05456, 1.73419", \
            "0.104219, 0.199563, 0.275576, 0.412397, 0.651972, 1.05825, 1.73731" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00381808, 0.00417219, 0.00421121, 0.00423707, 0.00425602, 0.00427163, 0.00427269", \
            "0.00368533, 0.00403596, 0.00408527, 0.00411731, 0.00413793, 0.00415272, 0.00415322", \
            "0.00360527, 0.00394631, 0.004008, 0.00405231, 0.00408177, 0.00410159, 0.00410551", \
            "0.00349841, 0.00382336, 0.00389863, 0.00396015, 0.00400534, 0.00403629, 0.00404836", \
            "0.00341258, 0.00369925, 0.0037814, 0.00385771, 0.00392156, 0.00396994, 0.00399738", \
            "0.0034133, 0.00363913, 0.00371898, 0.00380175, 0.00387927, 0.00394414, 0.00398989", \
            "0.00361549, 0.00375138, 0.00381917, 0.00389747, 0.00398041, 0.00405855, 0.00412331" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00983452, 0.0102062, 0.0102436, 0.0102716, 0.0102955, 0.0103185, 0.0103419", \
            "0.00971329, 0.0100936, 0.0101389, 0.0101708, 0.0101957, 0.0102186, 0.010242", \
            "0.00962467, 0.0100118, 0.01007, 0.0101119, 0.0101434, 0.01017, 0.0101957", \
            "0.00949848, 0.00989166, 0.00996981, 0.010031, 0.0100775, 0.0101142, 0.0101465", \
            "0.00941124, 0.00976901, 0.00986081, 0.00993988, 0.0100036, 0.010055, 0.0100996", \
            "0.00941769, 0.00971179, 0.00980957, 0.00990376, 0.00998562, 0.0100518, 0.0101067", \
            "0.00968248, 0.00987417, 0.00996342, 0.0100615, 0.0101581, 0.0102435, 0.0103151" \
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
            "0.149147, 0.263233, 0.336926, 0.458075, 0.660549, 0.997701, 1.55933", \
            "0.181586, 0.295457, 0.369228, 0.49041, 0.692801, 1.02984, 1.59146", \
            "0.214319, 0.328012, 0.401902, 0.523192, 0.7257, 1.06278, 1.62429", \
            "0.27785, 0.391847, 0.465777, 0.587189, 0.789832, 1.12699, 1.68854", \
            "0.374348, 0.492039, 0.566235, 0.687431, 0.889952, 1.2271, 1.78873", \
            "0.506258, 0.634033, 0.707659, 0.828952, 1.0319, 1.36869, 1.92987", \
            "0.669808, 0.825054, 0.898981, 1.01892, 1.22043, 1.55713, 2.11885" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046459, 0.190225, 0.293748, 0.465967, 0.755048, 1.23679, 2.03865", \
            "0.046425, 0.189878, 0.293595, 0.465593, 0.754701, 1.23636, 2.03886", \
            "0.046555, 0.190077, 0.293499, 0.465679, 0.754748, 1.2365, 2.03843", \
            "0.049757, 0.190287, 0.293468, 0.465702, 0.754719, 1.23649, 2.03805", \
            "0.061822, 0.193961, 0.295654, 0.46678, 0.754469, 1.23591, 2.0387", \
            "0.086326, 0.202079, 0.300661, 0.470223, 0.757765, 1.23806, 2.03836", \
            "0.12565, 0.226727, 0.314647, 0.476835, 0.761271, 1.24157, 2.04202" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.147103, 0.253401, 0.320094, 0.429482, 0.612072, 0.915971, 1.42211", \
            "0.175961, 0.282209, 0.348961, 0.458343, 0.640874, 0.944692, 1.45074", \
            "0.205683, 0.312055, 0.378941, 0.488429, 0.671017, 0.974845, 1.4809", \
            "0.259301, 0.367287, 0.43429, 0.543923, 0.726628, 1.03053, 1.53661", \
            "0.332901, 0.444738, 0.512717, 0.622878, 0.805388, 1.10922, 1.61529", \
            "0.421682, 0.541883, 0.609458, 0.719553, 0.903204, 1.20787, 1.71341", \
            "0.506492, 0.647014, 0.715236, 0.824433, 1.00675, 1.31085, 1.81789" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.044375, 0.166203, 0.253604, 0.39936, 0.64431, 1.05278, 1.73381", \
            "0.044376, 0.166087, 0.253453, 0.399172, 0.644085, 1.05266, 1.73351", \
            "0.04468, 0.1661, 0.253434, 0.399187, 0.644119, 1.05258, 1.73354", \
            "0.049108, 0.166932, 0.253688, 0.399227, 0.644092, 1.05255, 1.73348", \
            "0.05964, 0.172457, 0.257893, 0.401792, 0.64502, 1.05251, 1.73341", \
            "0.08078, 0.180577, 0.263199, 0.406281, 0.649695, 1.05626, 1.7349", \
            "0.115151, 0.201511, 0.276138, 0.412898, 0.653318, 1.06061, 1.73995" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0047994, 0.00516671, 0.00519056, 0.00519642, 0.00519627, 0.0051976, 0.00519382", \
            "0.00465428, 0.00501335, 0.00505911, 0.00507863, 0.00508124, 0.00507857, 0.005069", \
            "0.00451203, 0.00484823, 0.00491262, 0.0049536, 0.00497226, 0.00497786, 0.00497137", \
            "0.00432665, 0.00464152, 0.00472047, 0.004785, 0.004828, 0.00485093, 0.00485413", \
            "0.00420665, 0.00447637, 0.00455827, 0.00463632, 0.00470156, 0.00474773, 0.00476958", \
            "0.00423632, 0.00443962, 0.00451702, 0.00459796, 0.00467422, 0.0047382, 0.00478106", \
            "0.00455443, 0.00466019, 0.00472433, 0.00479992, 0.00488215, 0.00495852, 0.00501992" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00933732, 0.00969504, 0.00971477, 0.00972613, 0.00973667, 0.00974975, 0.00976624", \
            "0.00910357, 0.00947051, 0.00950596, 0.00952474, 0.00953652, 0.00954796, 0.00956232", \
            "0.00894404, 0.00931584, 0.00937284, 0.00940934, 0.00943238, 0.0094497, 0.00946681", \
            "0.00876189, 0.00913324, 0.00921442, 0.00927674, 0.0093203, 0.00935071, 0.00937513", \
            "0.0086881, 0.00901758, 0.00911079, 0.00919362, 0.00926012, 0.00931084, 0.00935096", \
            "0.00879961, 0.00905726, 0.00915115, 0.00924474, 0.00932803, 0.00939448, 0.00944625", \
            "0.00926045, 0.00940918, 0.00949194, 0.00958532, 0.00967951, 0.00976361, 0.00983244" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 432.3295;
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
      value : 368.8247;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 383.3124;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 567.1478;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 383.3124;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 567.1450;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 324.2349;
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
      capacitance : 0.002581;
      rise_capacitance : 0.002589;
      rise_capacitance_range (0.002258, 0.002910);
      fall_capacitance : 0.002572;
      fall_capacitance_range (0.002235, 0.002916);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00066669, -0.00069323, -0.00070301, -0.00071451, -0.00072882, -0.00075584, -0.00081794");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00132699, 0.00130915, 0.00130132, 0.00129422, 0.00128236, 0.00127806, 0.00130166");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002817;
      rise_capacitance : 0.002841;
      rise_capacitance_range (0.002588, 0.003102);
      fall_capacitance : 0.002792;
      fall_capacitance_range (0.002470, 0.003113);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00137922, -0.00138152, -0.00138069, -0.00138027, -0.00137686, -0.001377, -0.00137282");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0019671, 0.00198063, 0.00198517, 0.00198727, 0.00199267, 0.00199289, 0.00199516");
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
            "0.132577, 0.247289, 0.320947, 0.442011, 0.644315, 0.981188, 1.5425", \
            "0.16888, 0.283518, 0.357272, 0.478424, 0.680774, 1.01766, 1.57886", \
            "0.203352, 0.317813, 0.391685, 0.512952, 0.715369, 1.05231, 1.61359", \
            "0.267066, 0.38198, 0.455809, 0.577162, 0.779675, 1.1167, 1.67807", \
            "0.364973, 0.484335, 0.558277, 0.679238, 0.881527, 1.21847, 1.77986", \
            "0.502116, 0.63402, 0.70754, 0.828328, 1.0306, 1.36694, 1.92778", \
            "0.675545, 0.839196, 0.914029, 1.03348, 1.23402, 1.5697, 2.13017" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045043, 0.188729, 0.292301, 0.464508, 0.753048, 1.23448, 2.03759", \
            "0.045116, 0.188865, 0.29225, 0.464411, 0.753454, 1.23515, 2.03713", \
            "0.045187, 0.188757, 0.292261, 0.464333, 0.753383, 1.23503, 2.03726", \
            "0.049257, 0.18911, 0.292322, 0.464315, 0.753354, 1.23499, 2.03727", \
            "0.062107, 0.193293, 0.294506, 0.465212, 0.75341, 1.23492, 2.03731", \
            "0.088827, 0.203973, 0.301067, 0.469321, 0.756168, 1.23648, 2.03719", \
            "0.134491, 0.235912, 0.320535, 0.479285, 0.761611, 1.24044, 2.04054" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125546, 0.231537, 0.298108, 0.407326, 0.589659, 0.893157, 1.39871", \
            "0.158876, 0.265006, 0.331652, 0.440914, 0.623269, 0.92679, 1.43238", \
            "0.189514, 0.295687, 0.362456, 0.471821, 0.654242, 0.957809, 1.46343", \
            "0.24126, 0.349258, 0.416053, 0.525455, 0.707934, 1.01156, 1.51724", \
            "0.312659, 0.425462, 0.492878, 0.602631, 0.784805, 1.08827, 1.59389", \
            "0.397453, 0.521876, 0.589285, 0.698712, 0.881369, 1.18512, 1.69013", \
            "0.467214, 0.619728, 0.689029, 0.797764, 0.978888, 1.28156, 1.78691" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041852, 0.164282, 0.251786, 0.397629, 0.642606, 1.05117, 1.73207", \
            "0.04186, 0.164281, 0.251754, 0.397625, 0.642602, 1.05113, 1.73205", \
            "0.042241, 0.164277, 0.25175, 0.397587, 0.642558, 1.05111, 1.73201", \
            "0.047465, 0.165421, 0.252074, 0.397645, 0.642563, 1.0511, 1.732", \
            "0.05925, 0.171045, 0.256022, 0.399884, 0.643477, 1.05108, 1.732", \
            "0.084458, 0.182408, 0.263343, 0.404941, 0.647426, 1.05386, 1.73311", \
            "0.129258, 0.213608, 0.283509, 0.415991, 0.653209, 1.05872, 1.73722" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00432442, 0.00466226, 0.00469541, 0.00471268, 0.0047203, 0.00472119, 0.00470201", \
            "0.00422968, 0.00456157, 0.00461139, 0.00464054, 0.00465371, 0.00465637, 0.00463883", \
            "0.00414852, 0.00446105, 0.00452354, 0.00456757, 0.00459273, 0.00460308, 0.00459115", \
            "0.0040511, 0.00433297, 0.004404, 0.00446368, 0.00450605, 0.00453029, 0.00452962", \
            "0.00399211, 0.00422514, 0.00429638, 0.00436489, 0.00442295, 0.00446458, 0.00448126", \
            "0.00402198, 0.0041855, 0.00425076, 0.00432004, 0.00438643, 0.0044428, 0.00447931", \
            "0.00425037, 0.00430533, 0.00435525, 0.00441558, 0.00448222, 0.00454608, 0.00459837" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00740728, 0.00771221, 0.00773314, 0.00774381, 0.00774853, 0.00774978, 0.00774768", \
            "0.00731942, 0.00764114, 0.00767529, 0.00769364, 0.00770229, 0.00770657, 0.00770815", \
            "0.00723876, 0.00756272, 0.00761218, 0.00764362, 0.00766149, 0.00767216, 0.00767881", \
            "0.0071515, 0.00745805, 0.00752267, 0.00757117, 0.00760338, 0.00762466, 0.00763974", \
            "0.00710257, 0.00736326, 0.00743631, 0.0075005, 0.00755039, 0.00758693, 0.00761476", \
            "0.00716888, 0.00733653, 0.00740556, 0.007476, 0.00753979, 0.00759201, 0.00763437", \
            "0.00747178, 0.00748953, 0.00753457, 0.00758828, 0.00764612, 0.00770356, 0.00775632" \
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
            "0.13147, 0.245706, 0.319177, 0.440098, 0.642306, 0.979117, 1.5403", \
            "0.167621, 0.281873, 0.355484, 0.476485, 0.678726, 1.01554, 1.5768", \
            "0.201858, 0.316029, 0.389738, 0.510862, 0.713185, 1.05004, 1.61125", \
            "0.264886, 0.379719, 0.453462, 0.57467, 0.777113, 1.11406, 1.67538", \
            "0.361679, 0.480843, 0.554769, 0.675707, 0.87797, 1.21486, 1.77617", \
            "0.497138, 0.628627, 0.702187, 0.822997, 1.02527, 1.36167, 1.92254", \
            "0.668173, 0.830753, 0.905563, 1.02514, 1.22585, 1.56162, 2.12223" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045163, 0.18896, 0.292275, 0.464537, 0.75356, 1.2353, 2.03696", \
            "0.045121, 0.188861, 0.292218, 0.464605, 0.753334, 1.23494, 2.0375", \
            "0.045363, 0.188935, 0.292229, 0.464486, 0.753509, 1.23524, 2.03691", \
            "0.049336, 0.18926, 0.292159, 0.464598, 0.753515, 1.23526, 2.03709", \
            "0.061496, 0.193279, 0.294267, 0.465517, 0.753619, 1.23523, 2.03711", \
            "0.087192, 0.203321, 0.30053, 0.469094, 0.756115, 1.23656, 2.03705", \
            "0.13112, 0.2337, 0.31903, 0.478073, 0.760905, 1.23986, 2.04014" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124142, 0.229519, 0.295976, 0.405105, 0.587377, 0.89087, 1.3965", \
            "0.157229, 0.262826, 0.329372, 0.438536, 0.620817, 0.924314, 1.42996", \
            "0.187551, 0.293339, 0.359991, 0.469241, 0.651575, 0.955104, 1.46077", \
            "0.237635, 0.345464, 0.412168, 0.521477, 0.703866, 1.00743, 1.51313", \
            "0.307092, 0.41962, 0.486969, 0.596741, 0.778863, 1.08227, 1.58787", \
            "0.38861, 0.512488, 0.579868, 0.689285, 0.871939, 1.17575, 1.68076", \
            "0.453418, 0.604688, 0.673908, 0.782685, 0.963896, 1.26664, 1.77206" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041904, 0.164351, 0.251824, 0.397662, 0.642639, 1.0512, 1.73211", \
            "0.042007, 0.164342, 0.25179, 0.397648, 0.642632, 1.05114, 1.73207", \
            "0.042431, 0.164365, 0.251787, 0.397636, 0.642617, 1.05112, 1.73205", \
            "0.047471, 0.165545, 0.252156, 0.397668, 0.642576, 1.05111, 1.73202", \
            "0.058708, 0.170872, 0.256035, 0.399866, 0.643472, 1.0511, 1.73191", \
            "0.082912, 0.181637, 0.262812, 0.404621, 0.647254, 1.05386, 1.7331", \
            "0.125895, 0.211586, 0.282168, 0.415145, 0.652678, 1.05837, 1.73708" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00383693, 0.00410595, 0.00411587, 0.00411406, 0.00410763, 0.00409928, 0.00407513", \
            "0.00373337, 0.00400663, 0.00403656, 0.00404714, 0.00404492, 0.00403645, 0.00401252", \
            "0.00363821, 0.00390556, 0.00395156, 0.00397889, 0.00398888, 0.0039873, 0.00396792", \
            "0.00352523, 0.00377686, 0.00383508, 0.00388069, 0.00390895, 0.00392081, 0.00391138", \
            "0.00345173, 0.00366399, 0.00372598, 0.00378343, 0.00382943, 0.00385921, 0.00386608", \
            "0.00346975, 0.00361809, 0.00367748, 0.00373922, 0.00379644, 0.00384275, 0.00386949", \
            "0.00371327, 0.00374027, 0.00378233, 0.00383505, 0.00389489, 0.00395055, 0.00399316" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00795573, 0.0081694, 0.00817103, 0.00816723, 0.00816159, 0.00815533, 0.00814756", \
            "0.00785272, 0.00809909, 0.00811426, 0.00811678, 0.00811298, 0.00810718, 0.00810047", \
            "0.00775705, 0.0080222, 0.00805404, 0.0080694, 0.00807359, 0.00807239, 0.00806873", \
            "0.00765449, 0.00791835, 0.00796779, 0.00800124, 0.00801955, 0.00802765, 0.00803019", \
            "0.00758651, 0.00781889, 0.0078806, 0.00793211, 0.00796875, 0.00799117, 0.00800371", \
            "0.00767019, 0.00779893, 0.00785567, 0.00791442, 0.00796617, 0.00800474, 0.00803045", \
            "0.00800912, 0.00800087, 0.00802874, 0.0080595, 0.00809441, 0.00813496, 0.00817123" \
          );
        }
      }
    }
  }
}
