library (embias_ss_standby) {
  comment : "EMBIAS cells at ss_standby, written by embias/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
    cell_leakage_power : 537.8289;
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
      value : 539.1729;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 548.2680;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 719.4612;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 546.9659;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 473.5168;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 399.5887;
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
      capacitance : 0.002076;
      rise_capacitance : 0.002121;
      rise_capacitance_range (0.001691, 0.002561);
      fall_capacitance : 0.002030;
      fall_capacitance_range (0.001510, 0.002555);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00113425, -0.00114045, -0.00114592, -0.00115674, -0.00117002, -0.00118358, -0.00119535");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00052685, 0.00052463, 0.00052367, 0.00052151, 0.00052045, 0.00051699, 0.00051499");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002049;
      rise_capacitance : 0.002037;
      rise_capacitance_range (0.001964, 0.002115);
      fall_capacitance : 0.002061;
      fall_capacitance_range (0.001909, 0.002208);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00126546, -0.00126685, -0.0012668, -0.00126701, -0.00126653, -0.0012671, -0.00126654");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00111973, 0.00112292, 0.00112465, 0.00112976, 0.00114247, 0.00115887, 0.00117907");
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
            "0.187932, 0.313222, 0.392497, 0.522034, 0.737908, 1.097, 1.69497", \
            "0.221103, 0.346181, 0.425575, 0.555151, 0.770943, 1.12994, 1.72792", \
            "0.256576, 0.381389, 0.460957, 0.590709, 0.806633, 1.16565, 1.76361", \
            "0.332073, 0.456666, 0.536339, 0.66632, 0.882494, 1.24165, 1.83952", \
            "0.473721, 0.600921, 0.680457, 0.810416, 1.02669, 1.386, 1.98413", \
            "0.71164, 0.851329, 0.932923, 1.0648, 1.28201, 1.64204, 2.24064", \
            "1.11782, 1.28714, 1.37431, 1.51141, 1.73507, 2.10182, 2.70521" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069685, 0.214805, 0.319471, 0.494175, 0.787092, 1.27605, 2.08975", \
            "0.069565, 0.214418, 0.319349, 0.493826, 0.787049, 1.27581, 2.09038", \
            "0.069611, 0.214418, 0.319255, 0.493783, 0.786974, 1.27579, 2.09025", \
            "0.070451, 0.214645, 0.319055, 0.493828, 0.786832, 1.27578, 2.0897", \
            "0.081477, 0.216588, 0.319896, 0.493823, 0.786865, 1.27569, 2.08998", \
            "0.102838, 0.226405, 0.32679, 0.498216, 0.788749, 1.27582, 2.08964", \
            "0.13225, 0.244175, 0.339103, 0.507397, 0.796927, 1.28237, 2.09232" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.21669, 0.364336, 0.454716, 0.601832, 0.846393, 1.25267, 1.9288", \
            "0.248733, 0.397061, 0.487756, 0.634998, 0.879544, 1.28573, 1.96176", \
            "0.287274, 0.436095, 0.527301, 0.674924, 0.919693, 1.32599, 2.00205", \
            "0.373755, 0.523204, 0.615037, 0.763251, 1.00846, 1.41502, 2.09123", \
            "0.551785, 0.70438, 0.79699, 0.946007, 1.19193, 1.59902, 2.27556", \
            "0.881065, 1.05202, 1.14856, 1.30083, 1.54949, 1.95866, 2.63666", \
            "1.48988, 1.69519, 1.80412, 1.97031, 2.23236, 2.65237, 3.33871" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073277, 0.209008, 0.304044, 0.462119, 0.727482, 1.17007, 1.90836", \
            "0.073553, 0.20889, 0.303961, 0.46202, 0.727281, 1.16998, 1.90805", \
            "0.073357, 0.208932, 0.303955, 0.461996, 0.727249, 1.16993, 1.90799", \
            "0.073649, 0.208904, 0.303901, 0.461946, 0.727156, 1.16991, 1.90799", \
            "0.076498, 0.209118, 0.303997, 0.461945, 0.727235, 1.16982, 1.90794", \
            "0.086508, 0.214096, 0.306506, 0.462292, 0.727203, 1.16987, 1.90799", \
            "0.098719, 0.22372, 0.315897, 0.4708, 0.731795, 1.17038, 1.90796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073555, 0.00849229, 0.00892259, 0.00955464, 0.0105668, 0.0122317, 0.0149836", \
            "0.00726089, 0.00838486, 0.00884013, 0.00948851, 0.0105046, 0.0121649, 0.0149098", \
            "0.0072595, 0.00834, 0.00881714, 0.00949326, 0.0105314, 0.012204, 0.014954", \
            "0.00747756, 0.00851552, 0.00900909, 0.00971745, 0.0107923, 0.0124934, 0.0152608", \
            "0.00815521, 0.0091973, 0.00970192, 0.0104346, 0.0115472, 0.0132888, 0.0160896", \
            "0.0095635, 0.0106796, 0.0112088, 0.0119741, 0.0131313, 0.0149264, 0.0177821", \
            "0.0122504, 0.0135377, 0.0141263, 0.0149554, 0.0161851, 0.018068, 0.0210281" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131506, 0.0163648, 0.017989, 0.0205698, 0.0248155, 0.0318378, 0.0435033", \
            "0.0131545, 0.016398, 0.0180532, 0.0206517, 0.0249044, 0.0319275, 0.0435912", \
            "0.0135478, 0.0167872, 0.0184841, 0.0211183, 0.0253955, 0.0324329, 0.0441045", \
            "0.0148712, 0.0180949, 0.0198388, 0.0225265, 0.026849, 0.0339176, 0.0456085", \
            "0.0180198, 0.0213508, 0.0231417, 0.0258908, 0.0302782, 0.0374014, 0.0491312", \
            "0.0238949, 0.0276994, 0.0296412, 0.0325441, 0.0370797, 0.0443325, 0.0561632", \
            "0.0347645, 0.0394255, 0.0416907, 0.0449785, 0.0499486, 0.0576279, 0.069821" \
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
            "0.17985, 0.304639, 0.384001, 0.513695, 0.729704, 1.08891, 1.68698", \
            "0.215877, 0.34051, 0.419876, 0.549527, 0.765476, 1.12458, 1.72251", \
            "0.251098, 0.375691, 0.455143, 0.584863, 0.800859, 1.16, 1.75806", \
            "0.322826, 0.447392, 0.526963, 0.656854, 0.872989, 1.23222, 1.83024", \
            "0.455688, 0.582838, 0.662382, 0.792339, 1.00859, 1.36793, 1.96599", \
            "0.683593, 0.820773, 0.902161, 1.03352, 1.25064, 1.61065, 2.20924", \
            "1.07918, 1.23746, 1.32313, 1.45886, 1.68114, 2.04649, 2.64937" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.069679, 0.214711, 0.319431, 0.49396, 0.786722, 1.27565, 2.08995", \
            "0.069519, 0.214562, 0.319184, 0.493834, 0.786719, 1.27568, 2.08939", \
            "0.06959, 0.214391, 0.319214, 0.493732, 0.786902, 1.2757, 2.09014", \
            "0.070417, 0.214624, 0.319233, 0.493705, 0.786431, 1.27533, 2.08957", \
            "0.078989, 0.216494, 0.3198, 0.493849, 0.786638, 1.27557, 2.08927", \
            "0.095069, 0.224963, 0.325779, 0.497485, 0.788307, 1.27586, 2.08963", \
            "0.119097, 0.240047, 0.337425, 0.506652, 0.795636, 1.28153, 2.09175" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.216615, 0.364521, 0.455164, 0.602469, 0.847132, 1.25343, 1.92949", \
            "0.250002, 0.398143, 0.488904, 0.636265, 0.880928, 1.28718, 1.96318", \
            "0.283879, 0.432642, 0.523702, 0.671275, 0.916068, 1.32239, 1.99844", \
            "0.358119, 0.507925, 0.599517, 0.747513, 0.992594, 1.3991, 2.07526", \
            "0.508126, 0.662756, 0.755487, 0.904486, 1.15034, 1.55737, 2.23389", \
            "0.783095, 0.956163, 1.05404, 1.20734, 1.45679, 1.86658, 2.54504", \
            "1.28961, 1.49305, 1.60234, 1.76972, 2.03457, 2.45779, 3.14685" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073468, 0.208941, 0.303962, 0.462031, 0.727372, 1.17009, 1.90826", \
            "0.073465, 0.208876, 0.303898, 0.461952, 0.727229, 1.16995, 1.90809", \
            "0.07357, 0.208916, 0.303942, 0.461941, 0.727264, 1.16984, 1.9081", \
            "0.07366, 0.208913, 0.303905, 0.461946, 0.727191, 1.16992, 1.90803", \
            "0.078626, 0.209341, 0.304051, 0.461983, 0.727217, 1.1699, 1.90792", \
            "0.088066, 0.216563, 0.308726, 0.46382, 0.727213, 1.16992, 1.9079", \
            "0.099027, 0.22782, 0.320175, 0.474911, 0.735874, 1.17294, 1.90791" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00666012, 0.00774443, 0.00818878, 0.00884321, 0.00987785, 0.0115604, 0.0143235", \
            "0.00660628, 0.00767854, 0.00812872, 0.00878832, 0.00982651, 0.0115105, 0.0142736", \
            "0.00664566, 0.0077022, 0.00816426, 0.00883624, 0.00988468, 0.0115757, 0.0143437", \
            "0.00685848, 0.00789603, 0.00837543, 0.00906857, 0.0101367, 0.0118429, 0.0146222", \
            "0.00742506, 0.00846568, 0.00896347, 0.00968399, 0.0107826, 0.0125158, 0.0153171", \
            "0.00860151, 0.00968846, 0.0102096, 0.010965, 0.0121099, 0.0138919, 0.0167387", \
            "0.0108807, 0.012081, 0.0126434, 0.0134474, 0.014654, 0.0165149, 0.0194558" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135688, 0.0167964, 0.018446, 0.0210484, 0.0253097, 0.0323414, 0.0440105", \
            "0.0135978, 0.0168319, 0.0184933, 0.0211042, 0.0253707, 0.0324049, 0.0440751", \
            "0.0138671, 0.0171205, 0.0188066, 0.0214377, 0.0257185, 0.0327622, 0.0444387", \
            "0.0148638, 0.0181376, 0.0198678, 0.0225393, 0.0268513, 0.0339166, 0.0456079", \
            "0.017262, 0.020694, 0.0224978, 0.025247, 0.0296273, 0.0367445, 0.0484724", \
            "0.0218838, 0.0257436, 0.0277185, 0.0306612, 0.0352321, 0.0425102, 0.0543594", \
            "0.0304223, 0.0349926, 0.0372585, 0.0405712, 0.0456027, 0.0533819, 0.0656818" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 469.4462;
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
      value : 391.4184;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 409.6634;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 507.7975;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 410.9690;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 668.1709;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 428.6580;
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
      capacitance : 0.003808;
      rise_capacitance : 0.003805;
      rise_capacitance_range (0.003622, 0.003986);
      fall_capacitance : 0.003811;
      fall_capacitance_range (0.003644, 0.003978);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00204482, -0.00204688, -0.00204674, -0.00204794, -0.00204802, -0.00204836, -0.00204656");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00200873, 0.00200802, 0.00200732, 0.00200859, 0.00200894, 0.00201337, 0.00201489");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003427;
      rise_capacitance : 0.003427;
      rise_capacitance_range (0.003074, 0.003781);
      fall_capacitance : 0.003427;
      fall_capacitance_range (0.003085, 0.003775);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00170297, -0.00170529, -0.00170542, -0.00170443, -0.00170384, -0.00170292, -0.00170107");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00148627, 0.00148469, 0.00148253, 0.00147653, 0.00146624, 0.00145721, 0.00144535");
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
            "0.177229, 0.29371, 0.367853, 0.489388, 0.692201, 1.02963, 1.59154", \
            "0.210878, 0.327217, 0.401396, 0.522948, 0.725731, 1.0631, 1.62495", \
            "0.243513, 0.359681, 0.433933, 0.555568, 0.758419, 1.09582, 1.65769", \
            "0.307687, 0.423843, 0.498201, 0.619992, 0.822974, 1.16048, 1.72235", \
            "0.417462, 0.53646, 0.610795, 0.73248, 0.935493, 1.27309, 1.83512", \
            "0.583921, 0.710521, 0.785027, 0.906711, 1.1096, 1.4467, 2.00844", \
            "0.822721, 0.968034, 1.04336, 1.16469, 1.36703, 1.70399, 2.26533" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053657, 0.195841, 0.298728, 0.471004, 0.759708, 1.24124, 2.04371", \
            "0.053593, 0.19575, 0.298657, 0.470882, 0.759536, 1.24103, 2.04358", \
            "0.05365, 0.19577, 0.298637, 0.470873, 0.759542, 1.24104, 2.04352", \
            "0.054717, 0.195736, 0.298805, 0.470719, 0.759652, 1.24134, 2.0428", \
            "0.062966, 0.198162, 0.299776, 0.471172, 0.759489, 1.24094, 2.04352", \
            "0.080564, 0.205455, 0.304717, 0.47406, 0.761303, 1.24202, 2.04285", \
            "0.11291, 0.223676, 0.316119, 0.480372, 0.765355, 1.24441, 2.04551" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202246, 0.316114, 0.384099, 0.494366, 0.677547, 0.981888, 1.48836", \
            "0.232399, 0.34615, 0.414176, 0.524429, 0.707577, 1.01184, 1.51825", \
            "0.260844, 0.374494, 0.442588, 0.552899, 0.736086, 1.04037, 1.54679", \
            "0.315981, 0.42994, 0.498189, 0.608648, 0.791957, 1.09632, 1.60279", \
            "0.407133, 0.525289, 0.593938, 0.704402, 0.887749, 1.19222, 1.69879", \
            "0.536166, 0.662842, 0.732475, 0.843612, 1.02736, 1.33145, 1.8376", \
            "0.701317, 0.845566, 0.917266, 1.02901, 1.21246, 1.5167, 2.02311" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058388, 0.177828, 0.263841, 0.408581, 0.652795, 1.0611, 1.74191", \
            "0.058237, 0.17777, 0.26375, 0.40846, 0.652742, 1.06097, 1.74178", \
            "0.058286, 0.177791, 0.263757, 0.408453, 0.652726, 1.06095, 1.74175", \
            "0.059243, 0.177965, 0.263833, 0.40847, 0.652721, 1.06094, 1.74171", \
            "0.067585, 0.181762, 0.26616, 0.409412, 0.652791, 1.06092, 1.74162", \
            "0.08423, 0.191571, 0.273435, 0.414639, 0.656087, 1.06251, 1.74199", \
            "0.114573, 0.211854, 0.288003, 0.423936, 0.662051, 1.06706, 1.7456" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00460236, 0.00506344, 0.00512993, 0.00517594, 0.00520954, 0.00523651, 0.00524678", \
            "0.00445275, 0.0049024, 0.00497797, 0.00503082, 0.00506705, 0.0050939, 0.00510415", \
            "0.00437446, 0.00479744, 0.00488283, 0.00494784, 0.00499409, 0.00502732, 0.00504209", \
            "0.00425448, 0.00465465, 0.0047537, 0.00483797, 0.00490318, 0.00495078, 0.00497627", \
            "0.00416115, 0.00451556, 0.00462133, 0.00472261, 0.00481065, 0.00488042, 0.0049254", \
            "0.00418905, 0.00447821, 0.00458016, 0.00468664, 0.00478904, 0.00487809, 0.00494558", \
            "0.00450202, 0.00470199, 0.00479085, 0.00489262, 0.0050015, 0.00510389, 0.00519147" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100395, 0.0105302, 0.0106001, 0.0106513, 0.0106911, 0.0107249, 0.0107562", \
            "0.00990908, 0.0103942, 0.0104703, 0.0105252, 0.0105662, 0.0105998, 0.0106307", \
            "0.0098419, 0.010309, 0.0103944, 0.0104585, 0.0105061, 0.0105437, 0.0105769", \
            "0.0097287, 0.0101835, 0.0102863, 0.0103697, 0.0104335, 0.0104823, 0.0105226", \
            "0.00962726, 0.0100363, 0.0101528, 0.0102582, 0.0103464, 0.0104168, 0.0104734", \
            "0.00963988, 0.00996578, 0.0100816, 0.0101982, 0.0103042, 0.0103928, 0.0104661", \
            "0.00991952, 0.0101335, 0.0102368, 0.0103533, 0.0104717, 0.0105796, 0.0106716" \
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
            "0.17783, 0.294392, 0.368449, 0.489917, 0.692616, 1.02995, 1.59187", \
            "0.208759, 0.324999, 0.399161, 0.520671, 0.72338, 1.06069, 1.6225", \
            "0.24111, 0.357109, 0.431346, 0.552966, 0.755765, 1.09311, 1.65496", \
            "0.307446, 0.423443, 0.497785, 0.61955, 0.822519, 1.15999, 1.72187", \
            "0.418182, 0.536999, 0.611226, 0.732805, 0.935686, 1.2732, 1.83511", \
            "0.577874, 0.705234, 0.779296, 0.900812, 1.10385, 1.44075, 2.00237", \
            "0.797346, 0.94816, 1.0224, 1.14272, 1.34451, 1.68137, 2.24303" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.053729, 0.19572, 0.298951, 0.470894, 0.759529, 1.24105, 2.04378", \
            "0.053765, 0.195691, 0.298804, 0.470839, 0.759765, 1.24147, 2.04305", \
            "0.053707, 0.195742, 0.298707, 0.470868, 0.759457, 1.2409, 2.04362", \
            "0.055028, 0.195917, 0.298631, 0.470872, 0.759578, 1.24111, 2.04345", \
            "0.066655, 0.198669, 0.300378, 0.471004, 0.759479, 1.24104, 2.0433", \
            "0.090676, 0.20743, 0.305722, 0.475131, 0.762071, 1.24226, 2.04341", \
            "0.12815, 0.23002, 0.319032, 0.481771, 0.765894, 1.24578, 2.04659" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.203472, 0.317459, 0.385387, 0.495588, 0.678733, 0.983063, 1.4896", \
            "0.230865, 0.344547, 0.412531, 0.52272, 0.705811, 1.01005, 1.5165", \
            "0.260799, 0.374265, 0.442331, 0.552598, 0.735735, 1.03999, 1.54641", \
            "0.321751, 0.435508, 0.503745, 0.614197, 0.797483, 1.10182, 1.60829", \
            "0.421215, 0.538953, 0.607549, 0.717953, 0.901263, 1.2057, 1.71226", \
            "0.555054, 0.680854, 0.749938, 0.860949, 1.04513, 1.34922, 1.85528", \
            "0.718893, 0.86468, 0.934908, 1.04536, 1.22818, 1.53248, 2.03965" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.058435, 0.177913, 0.263916, 0.408669, 0.652994, 1.06124, 1.74209", \
            "0.058303, 0.177806, 0.263791, 0.408503, 0.652794, 1.06104, 1.74187", \
            "0.058303, 0.177827, 0.263784, 0.408473, 0.652747, 1.06099, 1.74177", \
            "0.059294, 0.178017, 0.263846, 0.408472, 0.652721, 1.06093, 1.74173", \
            "0.070576, 0.182574, 0.26669, 0.409606, 0.652789, 1.06089, 1.74164", \
            "0.092996, 0.193207, 0.274413, 0.415825, 0.657381, 1.06349, 1.74206", \
            "0.128488, 0.216311, 0.289976, 0.424683, 0.662957, 1.06881, 1.74728" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0053149, 0.00577459, 0.00582836, 0.00585822, 0.00587641, 0.00589205, 0.00590037", \
            "0.0051138, 0.00555379, 0.00562411, 0.00566683, 0.00568991, 0.00570454, 0.00570969", \
            "0.00498839, 0.00538785, 0.00547172, 0.00553302, 0.00557173, 0.00559573, 0.00560544", \
            "0.00481835, 0.00519451, 0.00529328, 0.00537867, 0.00544291, 0.00548623, 0.00550775", \
            "0.00474234, 0.00507361, 0.00517704, 0.00527829, 0.00536721, 0.00543612, 0.00547835", \
            "0.00486015, 0.00512335, 0.00522194, 0.00532611, 0.00542738, 0.00551566, 0.00558112", \
            "0.00533624, 0.00550331, 0.00558838, 0.00568748, 0.00579385, 0.00589521, 0.00598159" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00967561, 0.0101602, 0.0102154, 0.0102509, 0.0102769, 0.0102998, 0.0103234", \
            "0.00948563, 0.00995659, 0.0100229, 0.0100653, 0.0100935, 0.0101158, 0.0101375", \
            "0.00938425, 0.00982355, 0.00990327, 0.00995945, 0.00999749, 0.0100251, 0.0100493", \
            "0.00922751, 0.00964995, 0.00975189, 0.00983449, 0.00989521, 0.00993809, 0.00997078", \
            "0.00914385, 0.00951703, 0.00963208, 0.00973938, 0.00982952, 0.00989866, 0.00994998", \
            "0.0092453, 0.0095335, 0.00964576, 0.00976183, 0.0098694, 0.00995886, 0.0100294", \
            "0.00969189, 0.00985895, 0.00995654, 0.0100696, 0.0101866, 0.0102936, 0.0103827" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 557.8474;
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
      value : 389.2730;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 426.0611;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 836.3969;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 426.0611;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 836.3969;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 432.8954;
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
      capacitance : 0.003350;
      rise_capacitance : 0.003354;
      rise_capacitance_range (0.002882, 0.003841);
      fall_capacitance : 0.003345;
      fall_capacitance_range (0.002880, 0.003836);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00075032, -0.00075678, -0.00076129, -0.00077005, -0.00078751, -0.00086925, -0.00100025");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00192011, 0.00191389, 0.00190921, 0.00190144, 0.00189208, 0.00188878, 0.00189858");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003571;
      rise_capacitance : 0.003602;
      rise_capacitance_range (0.003222, 0.004012);
      fall_capacitance : 0.003540;
      fall_capacitance_range (0.003093, 0.004013);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00159627, -0.00159833, -0.00159718, -0.00159613, -0.00159414, -0.00159174, -0.00158782");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00253, 0.00253063, 0.0025315, 0.00252875, 0.0025296, 0.00252854, 0.00252564");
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
            "0.107061, 0.217576, 0.290876, 0.411689, 0.613847, 0.950629, 1.51183", \
            "0.142375, 0.253022, 0.326513, 0.447454, 0.649668, 0.986456, 1.54768", \
            "0.175162, 0.285802, 0.359413, 0.480486, 0.682764, 1.01962, 1.58082", \
            "0.229361, 0.340982, 0.414567, 0.535725, 0.738149, 1.0751, 1.63639", \
            "0.308392, 0.422887, 0.496647, 0.617782, 0.819993, 1.15688, 1.71814", \
            "0.410752, 0.535951, 0.608996, 0.729663, 0.931892, 1.26862, 1.82951", \
            "0.522945, 0.677909, 0.751309, 0.870388, 1.07101, 1.40678, 1.9675" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041588, 0.188593, 0.292333, 0.465078, 0.754075, 1.23581, 2.038", \
            "0.041663, 0.188511, 0.292335, 0.46501, 0.753804, 1.23541, 2.0381", \
            "0.042257, 0.188191, 0.292439, 0.464695, 0.753865, 1.23558, 2.03777", \
            "0.046949, 0.189216, 0.292508, 0.464838, 0.753956, 1.23574, 2.03723", \
            "0.05883, 0.192239, 0.294667, 0.466048, 0.754387, 1.23569, 2.03728", \
            "0.084521, 0.200901, 0.299346, 0.468928, 0.756714, 1.23727, 2.0378", \
            "0.128917, 0.229384, 0.315892, 0.476864, 0.76084, 1.23978, 2.04076" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.119574, 0.223238, 0.289567, 0.398676, 0.580924, 0.884331, 1.38973", \
            "0.152128, 0.256055, 0.322513, 0.431679, 0.613961, 0.917394, 1.42283", \
            "0.181886, 0.286018, 0.352606, 0.461892, 0.644253, 0.947752, 1.45324", \
            "0.229677, 0.335985, 0.402635, 0.511964, 0.694393, 0.997964, 1.50354", \
            "0.294286, 0.404584, 0.471902, 0.58187, 0.764024, 1.06745, 1.573", \
            "0.368003, 0.488806, 0.555974, 0.665383, 0.848114, 1.15212, 1.65712", \
            "0.422708, 0.569153, 0.637778, 0.746336, 0.927529, 1.23025, 1.73568" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042448, 0.165901, 0.253677, 0.399699, 0.644791, 1.05336, 1.73449", \
            "0.04255, 0.165873, 0.253587, 0.399676, 0.644729, 1.05331, 1.73425", \
            "0.043038, 0.165843, 0.253575, 0.399621, 0.64469, 1.05317, 1.73423", \
            "0.048463, 0.167275, 0.254058, 0.39962, 0.644616, 1.05311, 1.73417", \
            "0.05968, 0.172387, 0.258096, 0.402113, 0.645715, 1.05316, 1.73405", \
            "0.084287, 0.183084, 0.264554, 0.406716, 0.649655, 1.05612, 1.73543", \
            "0.128468, 0.212371, 0.283859, 0.417312, 0.655283, 1.06088, 1.73946" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00474437, 0.00503756, 0.00504732, 0.0050456, 0.00503828, 0.00502613, 0.00499127", \
            "0.00454202, 0.00485586, 0.00489393, 0.00491063, 0.00491202, 0.00490342, 0.00487243", \
            "0.00439798, 0.00471051, 0.0047676, 0.00480403, 0.0048205, 0.0048216, 0.00479817", \
            "0.00426208, 0.0045499, 0.00461995, 0.00467661, 0.00471399, 0.00473172, 0.00472231", \
            "0.00418719, 0.00443298, 0.00450676, 0.00457661, 0.00463399, 0.00467251, 0.00468359", \
            "0.00427276, 0.00445154, 0.00451864, 0.00459047, 0.0046583, 0.00471436, 0.00474825", \
            "0.00464816, 0.00473717, 0.00479066, 0.00485134, 0.00491401, 0.00497482, 0.0050251" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00929701, 0.00956702, 0.0095761, 0.00957667, 0.009573, 0.0095668, 0.0095557", \
            "0.00908239, 0.00939145, 0.00941925, 0.00943063, 0.00943245, 0.00943048, 0.00942417", \
            "0.00893561, 0.00925968, 0.00930666, 0.00933415, 0.00934728, 0.00935346, 0.00935414", \
            "0.00879968, 0.00911213, 0.00917712, 0.00922451, 0.00925433, 0.00927332, 0.00928534", \
            "0.00874014, 0.00900981, 0.00908547, 0.00915133, 0.00920149, 0.00923804, 0.00926624", \
            "0.00888688, 0.00904477, 0.00910865, 0.00917616, 0.00923945, 0.00929209, 0.00933614", \
            "0.00936281, 0.00940019, 0.00943952, 0.00948099, 0.00951891, 0.00956008, 0.00960828" \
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
            "0.106295, 0.216257, 0.289397, 0.410088, 0.612153, 0.948865, 1.51005", \
            "0.141386, 0.251529, 0.324905, 0.445735, 0.647853, 0.984582, 1.54572", \
            "0.173917, 0.28421, 0.357705, 0.47867, 0.680871, 1.01764, 1.57886", \
            "0.227511, 0.338968, 0.41247, 0.533517, 0.735849, 1.07272, 1.634", \
            "0.305461, 0.419751, 0.493411, 0.614571, 0.816718, 1.15353, 1.71482", \
            "0.406433, 0.53124, 0.604283, 0.724952, 0.92717, 1.26391, 1.82481", \
            "0.516564, 0.670547, 0.743971, 0.863183, 1.06392, 1.39975, 1.96048" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041616, 0.188595, 0.292453, 0.465083, 0.753819, 1.23538, 2.0383", \
            "0.04181, 0.188548, 0.292385, 0.464989, 0.754068, 1.23587, 2.03763", \
            "0.042358, 0.188436, 0.292425, 0.464899, 0.75349, 1.23499, 2.03811", \
            "0.046783, 0.189265, 0.292473, 0.464982, 0.753769, 1.23537, 2.03803", \
            "0.058193, 0.19226, 0.294569, 0.466097, 0.754046, 1.23507, 2.03804", \
            "0.083112, 0.2002, 0.298972, 0.468648, 0.756538, 1.23713, 2.03817", \
            "0.126057, 0.227793, 0.314733, 0.476274, 0.760402, 1.23946, 2.04064" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118481, 0.221566, 0.287781, 0.396787, 0.578979, 0.882389, 1.38787", \
            "0.150766, 0.25423, 0.32056, 0.429638, 0.611852, 0.915271, 1.42077", \
            "0.180242, 0.283977, 0.350505, 0.459681, 0.641963, 0.945429, 1.45097", \
            "0.227029, 0.333114, 0.399693, 0.50894, 0.691286, 0.994808, 1.5004", \
            "0.290383, 0.400327, 0.467586, 0.577544, 0.759657, 1.06304, 1.56858", \
            "0.362161, 0.482351, 0.549493, 0.658899, 0.841621, 1.14565, 1.65069", \
            "0.413929, 0.559296, 0.627851, 0.736474, 0.917764, 1.22055, 1.72602" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04264, 0.165987, 0.253695, 0.399797, 0.644879, 1.05353, 1.73454", \
            "0.042576, 0.165896, 0.253641, 0.399645, 0.644691, 1.05328, 1.7343", \
            "0.043299, 0.165864, 0.253605, 0.399631, 0.644711, 1.0532, 1.73427", \
            "0.048488, 0.167412, 0.254152, 0.399662, 0.644653, 1.05317, 1.7342", \
            "0.059252, 0.172212, 0.257992, 0.40213, 0.645829, 1.05323, 1.73413", \
            "0.083117, 0.182436, 0.264116, 0.406385, 0.64958, 1.05619, 1.73546", \
            "0.125807, 0.210835, 0.282735, 0.41669, 0.654966, 1.06066, 1.73943" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00430632, 0.00451691, 0.00450668, 0.00448939, 0.00447097, 0.00445131, 0.00441019", \
            "0.00408019, 0.00433353, 0.00435422, 0.0043552, 0.00434379, 0.00432574, 0.00428729", \
            "0.0039231, 0.00418944, 0.00423137, 0.00425293, 0.00425621, 0.00424687, 0.00421534", \
            "0.00376468, 0.00402198, 0.00408018, 0.00412408, 0.00414882, 0.0041554, 0.00413714", \
            "0.00368272, 0.00390426, 0.00396914, 0.00402859, 0.00407483, 0.00410257, 0.00410451", \
            "0.0037804, 0.00392098, 0.0039786, 0.00404175, 0.0041004, 0.00414673, 0.00417122", \
            "0.00418745, 0.00424144, 0.00427865, 0.00432085, 0.00436756, 0.00441775, 0.0044589" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00982258, 0.0100025, 0.00999377, 0.00998106, 0.00996796, 0.00995505, 0.0099392", \
            "0.0095872, 0.00982587, 0.00983635, 0.00983326, 0.00982369, 0.00981251, 0.00979879", \
            "0.00942613, 0.00969571, 0.00972662, 0.00973941, 0.00974, 0.00973521, 0.00972639", \
            "0.00927244, 0.00954652, 0.009598, 0.00963181, 0.00964886, 0.00965545, 0.0096555", \
            "0.00920781, 0.00944097, 0.00950576, 0.00955967, 0.00959731, 0.00962032, 0.00963362", \
            "0.0093691, 0.0094858, 0.00953375, 0.00958831, 0.00964063, 0.00968079, 0.00970903", \
            "0.00985437, 0.00987768, 0.00990431, 0.00992576, 0.00993948, 0.00996242, 0.0099951" \
          );
        }
      }
    }
  }
}
