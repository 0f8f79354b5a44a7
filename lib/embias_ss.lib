library (embias_ss) {
  comment : "EMBIAS cells at ss, written by embias/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
  voltage_map (VBN, 0);
  voltage_map (VBP, 1.08);
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss;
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
    cell_leakage_power : 955.9143;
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
      value : 1210.6725;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 1260.1975;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 846.5203;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 1253.1925;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 700.2406;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 464.6625;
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
      capacitance : 0.002099;
      rise_capacitance : 0.002146;
      rise_capacitance_range (0.001708, 0.002593);
      fall_capacitance : 0.002053;
      fall_capacitance_range (0.001528, 0.002585);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00122668, -0.00123198, -0.00123622, -0.0012447, -0.00125683, -0.00126928, -0.00128188");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00051848, 0.00051712, 0.00051538, 0.00051537, 0.00051328, 0.00051124, 0.00051004");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002079;
      rise_capacitance : 0.002065;
      rise_capacitance_range (0.001983, 0.002150);
      fall_capacitance : 0.002094;
      fall_capacitance_range (0.001941, 0.002241);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00130369, -0.00130512, -0.00130462, -0.00130448, -0.00130468, -0.00130498, -0.00130523");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00117866, 0.00118029, 0.00118328, 0.00118954, 0.00120396, 0.00122554, 0.00124685");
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
            "0.162508, 0.277357, 0.35029, 0.469448, 0.667979, 0.998172, 1.54804", \
            "0.194644, 0.309207, 0.382278, 0.50151, 0.700027, 1.03015, 1.57989", \
            "0.228989, 0.34325, 0.416474, 0.535887, 0.734539, 1.06473, 1.61454", \
            "0.299405, 0.413329, 0.486566, 0.606127, 0.804978, 1.13531, 1.68514", \
            "0.420077, 0.538236, 0.611601, 0.731157, 0.930073, 1.26058, 1.81065", \
            "0.615905, 0.746657, 0.822221, 0.944125, 1.14511, 1.47676, 2.02775", \
            "0.941524, 1.10042, 1.18178, 1.30911, 1.51626, 1.85548, 2.41317" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063304, 0.197672, 0.294746, 0.456183, 0.727078, 1.1788, 1.93128", \
            "0.063157, 0.197534, 0.294523, 0.456018, 0.726866, 1.17862, 1.93118", \
            "0.063215, 0.197639, 0.2944, 0.455911, 0.726468, 1.17809, 1.93088", \
            "0.065843, 0.197617, 0.29448, 0.455855, 0.726708, 1.17843, 1.93093", \
            "0.07837, 0.201615, 0.296489, 0.456255, 0.726653, 1.1783, 1.93058", \
            "0.099348, 0.211411, 0.30348, 0.461704, 0.730126, 1.17951, 1.93072", \
            "0.126253, 0.229785, 0.316311, 0.470556, 0.737921, 1.18693, 1.93528" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.193157, 0.324685, 0.404471, 0.533774, 0.748225, 1.1041, 1.69612", \
            "0.225135, 0.35716, 0.437223, 0.566646, 0.781094, 1.1369, 1.72883", \
            "0.263824, 0.396257, 0.476746, 0.606506, 0.821166, 1.17708, 1.76904", \
            "0.34995, 0.482797, 0.563793, 0.694073, 0.909143, 1.26532, 1.85742", \
            "0.522289, 0.659787, 0.741723, 0.872932, 1.08882, 1.44561, 2.03812", \
            "0.837044, 0.994267, 1.08167, 1.2172, 1.4367, 1.79629, 2.39076", \
            "1.4196, 1.61054, 1.71035, 1.8609, 2.09633, 2.46918, 3.07411" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06754, 0.185701, 0.268799, 0.407028, 0.639158, 1.02663, 1.67258", \
            "0.06744, 0.185601, 0.268689, 0.406904, 0.639002, 1.02646, 1.67235", \
            "0.067438, 0.1856, 0.268676, 0.406883, 0.638984, 1.0264, 1.6723", \
            "0.067492, 0.185614, 0.268679, 0.406879, 0.638899, 1.02636, 1.67226", \
            "0.072651, 0.186173, 0.268831, 0.40688, 0.638959, 1.02635, 1.67223", \
            "0.083369, 0.193118, 0.273139, 0.408514, 0.639018, 1.02631, 1.67229", \
            "0.094643, 0.203031, 0.282808, 0.417925, 0.646066, 1.02852, 1.67234" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00736077, 0.00855876, 0.00902786, 0.00971393, 0.0108072, 0.0126001, 0.0155682", \
            "0.00729663, 0.00846857, 0.00896479, 0.00967163, 0.0107733, 0.0125651, 0.0155282", \
            "0.00733825, 0.00846251, 0.00898021, 0.00971687, 0.0108445, 0.0126523, 0.015623", \
            "0.00764636, 0.0087217, 0.00925251, 0.0100196, 0.011185, 0.0130244, 0.0160155", \
            "0.00842467, 0.0094828, 0.0100223, 0.0108122, 0.0120155, 0.0138982, 0.0169263", \
            "0.0100255, 0.0111082, 0.0116639, 0.0124801, 0.0137263, 0.0156661, 0.0187549", \
            "0.0130649, 0.0142437, 0.0148442, 0.0157123, 0.0170231, 0.0190472, 0.0222452" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133501, 0.0167558, 0.0184889, 0.0212166, 0.0256792, 0.0330409, 0.0452572", \
            "0.0134255, 0.0168497, 0.0186143, 0.021362, 0.0258338, 0.0331979, 0.0454131", \
            "0.0139565, 0.0173627, 0.0191669, 0.0219516, 0.0264504, 0.0338311, 0.0460557", \
            "0.0155886, 0.0189569, 0.0208017, 0.0236382, 0.0281844, 0.0355998, 0.0478467", \
            "0.0191828, 0.0226927, 0.0245911, 0.0274961, 0.0321159, 0.0395952, 0.0518891", \
            "0.0258427, 0.0298529, 0.0319321, 0.0350297, 0.0398382, 0.047484, 0.0599091", \
            "0.0381677, 0.0430596, 0.0454906, 0.0490174, 0.054333, 0.0625051, 0.0753958" \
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
            "0.155865, 0.27029, 0.34331, 0.46259, 0.661244, 0.991546, 1.5415", \
            "0.189016, 0.303265, 0.376291, 0.495564, 0.694188, 1.02443, 1.57428", \
            "0.221693, 0.335841, 0.408964, 0.528334, 0.727032, 1.05733, 1.60722", \
            "0.286116, 0.400203, 0.47337, 0.592874, 0.79166, 1.12205, 1.67207", \
            "0.397201, 0.515365, 0.588794, 0.708339, 0.907289, 1.2378, 1.78782", \
            "0.58121, 0.709674, 0.785106, 0.906693, 1.10729, 1.43892, 1.98995", \
            "0.890734, 1.04025, 1.12023, 1.24629, 1.45219, 1.79018, 2.34705" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063161, 0.197731, 0.294527, 0.456101, 0.726712, 1.17837, 1.93111", \
            "0.063071, 0.197559, 0.294376, 0.455942, 0.726656, 1.17837, 1.93104", \
            "0.063195, 0.197605, 0.294344, 0.455899, 0.726505, 1.17816, 1.9309", \
            "0.065629, 0.197769, 0.294546, 0.455723, 0.72669, 1.17838, 1.93069", \
            "0.075507, 0.201126, 0.29607, 0.456359, 0.726681, 1.17839, 1.93094", \
            "0.091937, 0.210198, 0.302913, 0.46104, 0.729542, 1.17929, 1.93071", \
            "0.115327, 0.225855, 0.314691, 0.470203, 0.737519, 1.18613, 1.93458" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.193319, 0.325032, 0.405018, 0.534468, 0.748997, 1.10489, 1.69686", \
            "0.225064, 0.356962, 0.437062, 0.56657, 0.781105, 1.13697, 1.72887", \
            "0.258025, 0.39048, 0.470849, 0.600555, 0.81522, 1.17116, 1.7631", \
            "0.330035, 0.463458, 0.544329, 0.674462, 0.889434, 1.24557, 1.83764", \
            "0.470771, 0.610937, 0.693169, 0.824539, 1.04049, 1.39733, 1.98986", \
            "0.726092, 0.885135, 0.973613, 1.11082, 1.33146, 1.69198, 2.28717", \
            "1.19576, 1.38443, 1.48442, 1.63596, 1.87369, 2.2506, 2.85884" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067505, 0.185655, 0.268759, 0.406988, 0.639106, 1.02657, 1.67254", \
            "0.067493, 0.185584, 0.268676, 0.406883, 0.638944, 1.02644, 1.67235", \
            "0.067399, 0.185605, 0.268679, 0.406887, 0.638995, 1.0264, 1.6723", \
            "0.067562, 0.185657, 0.268707, 0.406887, 0.63899, 1.02634, 1.67235", \
            "0.073998, 0.187167, 0.269098, 0.406915, 0.638981, 1.02638, 1.67226", \
            "0.083858, 0.195796, 0.275936, 0.410819, 0.63984, 1.02632, 1.67235", \
            "0.095178, 0.207206, 0.287552, 0.422593, 0.650958, 1.03259, 1.67291" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00668868, 0.00783867, 0.00832022, 0.00902714, 0.010142, 0.0119521, 0.0149314", \
            "0.00664637, 0.00777781, 0.00826756, 0.00898259, 0.0101036, 0.0119174, 0.014898", \
            "0.0067166, 0.00782627, 0.00832959, 0.00905976, 0.0101939, 0.0120172, 0.0150043", \
            "0.00699512, 0.00807725, 0.00859721, 0.00935042, 0.0105077, 0.0123497, 0.0153505", \
            "0.00765386, 0.008722, 0.00925814, 0.0100395, 0.011231, 0.0131052, 0.0161323", \
            "0.00901101, 0.0100882, 0.0106407, 0.0114519, 0.0126896, 0.014619, 0.0176995", \
            "0.0116158, 0.0127524, 0.0133372, 0.0141892, 0.0154841, 0.0174923, 0.0206747" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138165, 0.0172329, 0.0189888, 0.0217367, 0.0262142, 0.0335851, 0.0458051", \
            "0.0139075, 0.0173298, 0.0190988, 0.021857, 0.026341, 0.0337153, 0.0459368", \
            "0.0142794, 0.017707, 0.0195018, 0.0222824, 0.0267829, 0.0341684, 0.0463972", \
            "0.0155076, 0.0189483, 0.0207872, 0.023612, 0.028149, 0.0355607, 0.0478074", \
            "0.0182671, 0.0218945, 0.0238191, 0.0267368, 0.0313588, 0.0388372, 0.0511317", \
            "0.0235122, 0.0275809, 0.0296988, 0.0328492, 0.0377136, 0.0454054, 0.0578649", \
            "0.0332024, 0.037999, 0.0404298, 0.0439833, 0.0493661, 0.0576586, 0.0706934" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 651.4913;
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
      value : 540.9754;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 625.6482;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 762.6821;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 632.6526;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 858.0802;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 488.9095;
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
      capacitance : 0.003851;
      rise_capacitance : 0.003849;
      rise_capacitance_range (0.003658, 0.004033);
      fall_capacitance : 0.003853;
      fall_capacitance_range (0.003683, 0.004027);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0020476, -0.00204509, -0.00204553, -0.00204791, -0.00205197, -0.00205367, -0.00206266");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00211174, 0.00211574, 0.00211551, 0.00211026, 0.00211215, 0.00211241, 0.00208549");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003460;
      rise_capacitance : 0.003457;
      rise_capacitance_range (0.003091, 0.003819);
      fall_capacitance : 0.003463;
      fall_capacitance_range (0.003102, 0.003819);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00177271, -0.00177625, -0.00177611, -0.00177507, -0.00177442, -0.00177273, -0.00177141");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00156589, 0.00156791, 0.00156531, 0.00155228, 0.00154299, 0.00153132, 0.00148848");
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
            "0.154591, 0.26167, 0.330075, 0.442185, 0.629228, 0.940383, 1.45854", \
            "0.185318, 0.292208, 0.360658, 0.4728, 0.659832, 0.970935, 1.48905", \
            "0.21508, 0.321815, 0.390335, 0.502572, 0.689673, 1.00081, 1.51894", \
            "0.271355, 0.378427, 0.447016, 0.55938, 0.746596, 1.05785, 1.57601", \
            "0.360144, 0.470592, 0.539262, 0.65152, 0.838674, 1.14996, 1.66825", \
            "0.487891, 0.606252, 0.675025, 0.787287, 0.974462, 1.28551, 1.80351", \
            "0.663012, 0.799092, 0.868876, 0.980989, 1.1678, 1.47881, 1.9969" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048348, 0.180035, 0.275146, 0.434349, 0.700923, 1.1455, 1.88681", \
            "0.048317, 0.179979, 0.27511, 0.434229, 0.700612, 1.14542, 1.88695", \
            "0.048428, 0.179977, 0.275153, 0.434161, 0.700663, 1.1456, 1.88709", \
            "0.051117, 0.180173, 0.275274, 0.434029, 0.700846, 1.14584, 1.88725", \
            "0.05967, 0.1833, 0.276909, 0.434918, 0.700762, 1.14552, 1.887", \
            "0.076519, 0.190307, 0.281377, 0.437776, 0.703053, 1.14688, 1.88708", \
            "0.103159, 0.206897, 0.291735, 0.443377, 0.706332, 1.14903, 1.88868" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.18308, 0.283762, 0.343175, 0.439215, 0.598616, 0.863355, 1.30388", \
            "0.210858, 0.311412, 0.370849, 0.466892, 0.626265, 0.890944, 1.33141", \
            "0.237277, 0.337739, 0.39724, 0.493337, 0.652749, 0.917448, 1.35792", \
            "0.28747, 0.38847, 0.448121, 0.544363, 0.703896, 0.968679, 1.40921", \
            "0.365511, 0.471275, 0.531573, 0.628003, 0.787463, 1.05226, 1.49286", \
            "0.473499, 0.588131, 0.649414, 0.746419, 0.906335, 1.17129, 1.61142", \
            "0.612508, 0.743907, 0.807662, 0.905688, 1.06564, 1.33052, 1.7712" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052065, 0.155096, 0.229409, 0.354631, 0.566296, 0.9204, 1.51109", \
            "0.052173, 0.155088, 0.229342, 0.3545, 0.566245, 0.920348, 1.51096", \
            "0.052196, 0.1551, 0.229312, 0.354509, 0.566216, 0.920327, 1.51086", \
            "0.054439, 0.155508, 0.229503, 0.354555, 0.566225, 0.920313, 1.51087", \
            "0.062975, 0.160508, 0.232801, 0.356251, 0.566699, 0.920284, 1.51093", \
            "0.078592, 0.170103, 0.239937, 0.361251, 0.570168, 0.922416, 1.51176", \
            "0.103547, 0.188946, 0.253839, 0.370172, 0.575313, 0.926087, 1.51486" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00465504, 0.00513492, 0.00521053, 0.00526412, 0.00530327, 0.00533404, 0.00535357", \
            "0.00449346, 0.0049531, 0.00503913, 0.00510216, 0.00514667, 0.0051794, 0.00519997", \
            "0.00440179, 0.00483262, 0.00492977, 0.00500721, 0.00506432, 0.00510565, 0.00513201", \
            "0.00430105, 0.00469697, 0.00480625, 0.00490329, 0.00498124, 0.00503935, 0.005078", \
            "0.00429091, 0.00461842, 0.00472837, 0.00483802, 0.004937, 0.00501803, 0.00507742", \
            "0.00454841, 0.00477909, 0.00487808, 0.00498724, 0.0050965, 0.00519499, 0.00527528", \
            "0.00535469, 0.005457, 0.00553579, 0.00563337, 0.00574426, 0.00585595, 0.00595584" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102128, 0.0107041, 0.0107805, 0.0108371, 0.0108805, 0.0109163, 0.0109482", \
            "0.0100679, 0.010548, 0.0106309, 0.0106923, 0.0107383, 0.010775, 0.0108071", \
            "0.00999605, 0.0104555, 0.0105481, 0.0106196, 0.0106734, 0.0107151, 0.0107503", \
            "0.00989548, 0.0103331, 0.0104426, 0.0105341, 0.0106054, 0.0106598, 0.0107033", \
            "0.00988689, 0.0102482, 0.0103645, 0.0104729, 0.0105655, 0.0106404, 0.0107008", \
            "0.0101135, 0.010369, 0.0104803, 0.010597, 0.0107064, 0.0107997, 0.0108766", \
            "0.0109149, 0.0110165, 0.0111065, 0.0112155, 0.0113325, 0.0114439, 0.0115427" \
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
            "0.154682, 0.261825, 0.330163, 0.442193, 0.629142, 0.940211, 1.45835", \
            "0.184112, 0.290909, 0.359328, 0.47142, 0.658378, 0.969412, 1.4875", \
            "0.215046, 0.321592, 0.390094, 0.502311, 0.689356, 1.0005, 1.51857", \
            "0.275137, 0.38191, 0.450467, 0.562799, 0.750025, 1.06129, 1.57944", \
            "0.36651, 0.476475, 0.545177, 0.657319, 0.844402, 1.15566, 1.67388", \
            "0.492194, 0.610795, 0.679077, 0.791099, 0.978368, 1.28946, 1.80734", \
            "0.658119, 0.797188, 0.865961, 0.97722, 1.16361, 1.47458, 1.99295" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048392, 0.180078, 0.275295, 0.434331, 0.700869, 1.14582, 1.88729", \
            "0.048338, 0.179992, 0.275175, 0.434216, 0.700702, 1.14565, 1.88715", \
            "0.048519, 0.179863, 0.275248, 0.433956, 0.701021, 1.14606, 1.88737", \
            "0.051902, 0.18013, 0.275299, 0.434071, 0.701054, 1.14606, 1.88726", \
            "0.063374, 0.183782, 0.277454, 0.435241, 0.701284, 1.146, 1.88708", \
            "0.084231, 0.191735, 0.281959, 0.438386, 0.703734, 1.1473, 1.88699", \
            "0.113507, 0.210758, 0.293417, 0.443851, 0.707008, 1.14991, 1.88974" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.183986, 0.284776, 0.344141, 0.440134, 0.5995, 0.864233, 1.3048", \
            "0.210027, 0.310498, 0.369894, 0.465886, 0.625213, 0.889872, 1.33037", \
            "0.239031, 0.339302, 0.398772, 0.494834, 0.654205, 0.918872, 1.35935", \
            "0.2971, 0.397821, 0.457446, 0.553666, 0.713169, 0.977923, 1.41844", \
            "0.38548, 0.490641, 0.551035, 0.647344, 0.80675, 1.07151, 1.51208", \
            "0.502241, 0.616209, 0.676796, 0.773454, 0.93353, 1.19877, 1.63883", \
            "0.646584, 0.779528, 0.841912, 0.938616, 1.09783, 1.36261, 1.80375" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052128, 0.155173, 0.229491, 0.354727, 0.56639, 0.920519, 1.5112", \
            "0.05218, 0.15512, 0.229374, 0.354539, 0.566289, 0.920404, 1.51102", \
            "0.05225, 0.15514, 0.22934, 0.354521, 0.56623, 0.920341, 1.51089", \
            "0.054435, 0.155548, 0.229535, 0.354538, 0.56622, 0.920294, 1.51089", \
            "0.066085, 0.161159, 0.233283, 0.356625, 0.566753, 0.92032, 1.51079", \
            "0.086371, 0.171418, 0.240499, 0.361885, 0.571148, 0.923356, 1.51215", \
            "0.114262, 0.192947, 0.255283, 0.370413, 0.575629, 0.927103, 1.5163" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0053059, 0.00578265, 0.00584578, 0.00588373, 0.00590795, 0.00592739, 0.00594352", \
            "0.0050966, 0.00554134, 0.00562204, 0.00567581, 0.00570824, 0.00572937, 0.00574394", \
            "0.00496306, 0.00536884, 0.00546424, 0.00553883, 0.00558982, 0.00562305, 0.005644", \
            "0.0048524, 0.00521975, 0.00532664, 0.00542335, 0.00550007, 0.00555432, 0.00558876", \
            "0.00489916, 0.00519554, 0.00530113, 0.00540862, 0.00550693, 0.00558653, 0.00564284", \
            "0.00528282, 0.00547551, 0.0055687, 0.00567334, 0.00577966, 0.005876, 0.00595355", \
            "0.00627571, 0.00632889, 0.00640048, 0.00649281, 0.00660006, 0.00670921, 0.00680688" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098309, 0.0103142, 0.0103761, 0.0104171, 0.010447, 0.0104721, 0.0104963", \
            "0.00961702, 0.0100804, 0.0101538, 0.0102034, 0.0102375, 0.0102635, 0.0102871", \
            "0.0095191, 0.00994726, 0.010034, 0.0100983, 0.0101436, 0.0101764, 0.0102034", \
            "0.00941204, 0.00981331, 0.00992016, 0.0100097, 0.0100777, 0.0101265, 0.0101627", \
            "0.00946686, 0.00978956, 0.00990332, 0.0100125, 0.0101065, 0.0101803, 0.0102359", \
            "0.00984687, 0.010045, 0.0101479, 0.0102592, 0.0103657, 0.0104561, 0.0105279", \
            "0.0108045, 0.0108405, 0.0109214, 0.0110244, 0.0111374, 0.0112458, 0.0113398" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 765.2598;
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
      value : 529.9867;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 690.0578;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 1112.1629;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 690.0578;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 1112.1629;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 457.1306;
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
      capacitance : 0.003398;
      rise_capacitance : 0.003402;
      rise_capacitance_range (0.002923, 0.003903);
      fall_capacitance : 0.003395;
      fall_capacitance_range (0.002918, 0.003900);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00098472, -0.00098531, -0.0009861, -0.0009922, -0.00101231, -0.00110204, -0.00121547");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00190649, 0.00190385, 0.00190134, 0.00189606, 0.0018918, 0.00189797, 0.00192911");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003614;
      rise_capacitance : 0.003638;
      rise_capacitance_range (0.003239, 0.004071);
      fall_capacitance : 0.003590;
      fall_capacitance_range (0.003124, 0.004074);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0016171, -0.0016193, -0.00161821, -0.00161796, -0.0016164, -0.00161301, -0.00160977");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00246738, 0.00247335, 0.00247302, 0.00247478, 0.00247727, 0.00248572, 0.00250492");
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
            "0.094735, 0.19644, 0.264074, 0.375523, 0.561965, 0.87255, 1.39009", \
            "0.127532, 0.22932, 0.297152, 0.408766, 0.595293, 0.905917, 1.42347", \
            "0.156402, 0.258275, 0.326202, 0.437917, 0.624519, 0.935165, 1.45276", \
            "0.199547, 0.302796, 0.370649, 0.482387, 0.669084, 0.97983, 1.49751", \
            "0.257086, 0.363364, 0.431274, 0.543233, 0.729713, 1.04036, 1.55798", \
            "0.319287, 0.43675, 0.504021, 0.615156, 0.801526, 1.1123, 1.62946", \
            "0.362891, 0.507834, 0.575781, 0.685527, 0.870411, 1.17986, 1.69661" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038297, 0.174096, 0.270108, 0.429576, 0.696624, 1.14164, 1.88277", \
            "0.038357, 0.174001, 0.270069, 0.429478, 0.696557, 1.1416, 1.88275", \
            "0.039662, 0.174083, 0.270051, 0.429392, 0.696115, 1.14113, 1.88267", \
            "0.04473, 0.175245, 0.270433, 0.429528, 0.696228, 1.14096, 1.88206", \
            "0.057224, 0.178394, 0.272801, 0.430924, 0.69728, 1.1416, 1.88278", \
            "0.081713, 0.187453, 0.277335, 0.433527, 0.698995, 1.14289, 1.88341", \
            "0.121685, 0.215993, 0.294694, 0.44211, 0.703738, 1.14657, 1.88617" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107751, 0.198704, 0.256479, 0.351419, 0.509955, 0.773859, 1.21345", \
            "0.138594, 0.229772, 0.287671, 0.382675, 0.541251, 0.805184, 1.2448", \
            "0.166054, 0.257508, 0.315515, 0.410614, 0.569261, 0.833257, 1.27292", \
            "0.20645, 0.300645, 0.358752, 0.453837, 0.61251, 0.876544, 1.31626", \
            "0.257265, 0.355779, 0.414388, 0.510147, 0.668928, 0.932735, 1.37238", \
            "0.306683, 0.41677, 0.475508, 0.570557, 0.729251, 0.993724, 1.43314", \
            "0.324916, 0.459727, 0.520866, 0.615592, 0.772926, 1.0358, 1.47481" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037888, 0.144529, 0.220467, 0.347155, 0.559807, 0.914359, 1.50523", \
            "0.038178, 0.144495, 0.220411, 0.347059, 0.559643, 0.914137, 1.50487", \
            "0.039179, 0.14459, 0.220443, 0.34702, 0.559554, 0.914031, 1.50487", \
            "0.04505, 0.146791, 0.221573, 0.347192, 0.559534, 0.913936, 1.50473", \
            "0.057213, 0.151916, 0.225542, 0.350162, 0.561237, 0.914454, 1.50466", \
            "0.081254, 0.164349, 0.232988, 0.354588, 0.56485, 0.917451, 1.50661", \
            "0.12072, 0.195856, 0.254978, 0.367563, 0.571618, 0.922135, 1.51075" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00489627, 0.00520861, 0.00522472, 0.00522801, 0.00522455, 0.00521609, 0.00519195", \
            "0.00466049, 0.00498929, 0.00503775, 0.00506451, 0.00507424, 0.00507233, 0.00505325", \
            "0.00452283, 0.00484115, 0.00490721, 0.00495381, 0.00497972, 0.00498867, 0.0049776", \
            "0.00441769, 0.00469995, 0.00477635, 0.00484194, 0.00488921, 0.00491605, 0.00491961", \
            "0.00443013, 0.00465136, 0.00472709, 0.00480223, 0.00486752, 0.00491477, 0.00493808", \
            "0.00471254, 0.0048422, 0.00490546, 0.00497583, 0.00504626, 0.00510763, 0.00515077", \
            "0.00548896, 0.00549746, 0.00555343, 0.00562429, 0.00569419, 0.00575513, 0.00580468" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00972109, 0.0100015, 0.0100155, 0.0100201, 0.0100197, 0.0100167, 0.0100097", \
            "0.00947501, 0.00979078, 0.00982592, 0.00984422, 0.00985171, 0.00985421, 0.00985245", \
            "0.0093296, 0.00965392, 0.0097077, 0.00974239, 0.0097618, 0.00977283, 0.00977806", \
            "0.00922443, 0.00952547, 0.00959569, 0.00964991, 0.00968653, 0.00971091, 0.00972758", \
            "0.00926317, 0.00949834, 0.0095743, 0.0096436, 0.0096988, 0.00973992, 0.00977193", \
            "0.00961021, 0.00971428, 0.00977466, 0.00983846, 0.00990024, 0.00995479, 0.0100013", \
            "0.0105154, 0.0104659, 0.0105071, 0.0105581, 0.0106038, 0.0106366, 0.0106736" \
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
            "0.094062, 0.195274, 0.262745, 0.374063, 0.560384, 0.870865, 1.38836", \
            "0.1266, 0.228069, 0.295765, 0.407235, 0.593632, 0.904137, 1.42164", \
            "0.155085, 0.256696, 0.324512, 0.436126, 0.622599, 0.933216, 1.45072", \
            "0.197681, 0.300733, 0.368526, 0.48018, 0.666795, 0.977466, 1.49509", \
            "0.254312, 0.360339, 0.428233, 0.540125, 0.726613, 1.0372, 1.55479", \
            "0.31533, 0.432325, 0.499639, 0.610796, 0.79718, 1.10785, 1.62507", \
            "0.357298, 0.501327, 0.569309, 0.679207, 0.864237, 1.17373, 1.69054" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038286, 0.174155, 0.270175, 0.42948, 0.696354, 1.14145, 1.88302", \
            "0.038318, 0.174097, 0.270101, 0.429426, 0.696214, 1.14126, 1.8828", \
            "0.039854, 0.173809, 0.270116, 0.429187, 0.696418, 1.14152, 1.88294", \
            "0.044528, 0.175247, 0.270436, 0.42956, 0.696277, 1.14104, 1.88203", \
            "0.056579, 0.177853, 0.272501, 0.430978, 0.697142, 1.14125, 1.88213", \
            "0.080273, 0.186846, 0.27683, 0.433464, 0.699301, 1.14328, 1.88362", \
            "0.119071, 0.214458, 0.293663, 0.441804, 0.703426, 1.14573, 1.88595" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106708, 0.197159, 0.254828, 0.349689, 0.508175, 0.772078, 1.21174", \
            "0.137343, 0.228133, 0.285924, 0.38084, 0.539352, 0.803263, 1.24293", \
            "0.164375, 0.255545, 0.313453, 0.408461, 0.567035, 0.830992, 1.27069", \
            "0.203893, 0.297877, 0.355931, 0.450944, 0.609542, 0.873525, 1.31325", \
            "0.253625, 0.351799, 0.410355, 0.506056, 0.664843, 0.928623, 1.36826", \
            "0.301342, 0.410812, 0.469509, 0.564548, 0.723226, 0.987678, 1.42714", \
            "0.317456, 0.451099, 0.51212, 0.606896, 0.764349, 1.0273, 1.46632" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037933, 0.144582, 0.220511, 0.347209, 0.559851, 0.914437, 1.50531", \
            "0.038171, 0.144545, 0.220403, 0.347072, 0.559683, 0.914186, 1.50496", \
            "0.03945, 0.144648, 0.220455, 0.347053, 0.559618, 0.914105, 1.50482", \
            "0.044853, 0.146846, 0.221641, 0.34729, 0.559556, 0.914019, 1.5048", \
            "0.056607, 0.151679, 0.225393, 0.350114, 0.561208, 0.914456, 1.50478", \
            "0.080029, 0.163648, 0.232532, 0.354364, 0.564667, 0.917402, 1.50655", \
            "0.118239, 0.194233, 0.253844, 0.367008, 0.571327, 0.921926, 1.51065" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00450777, 0.00473707, 0.0047327, 0.00471994, 0.004705, 0.00468909, 0.00466044", \
            "0.00424614, 0.00451816, 0.00454923, 0.00455993, 0.00455639, 0.00454476, 0.00451929", \
            "0.00409127, 0.00436926, 0.00442082, 0.00445283, 0.00446555, 0.00446401, 0.0044457", \
            "0.00396894, 0.0042237, 0.00428874, 0.00434177, 0.0043764, 0.00439199, 0.00438704", \
            "0.00398565, 0.00417557, 0.00424253, 0.00430734, 0.0043613, 0.00439738, 0.00441115", \
            "0.00429147, 0.00437646, 0.00442559, 0.00448418, 0.00454577, 0.00459834, 0.0046323", \
            "0.00509712, 0.00507388, 0.0051142, 0.00516507, 0.00521289, 0.00525729, 0.00529888" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102131, 0.0104023, 0.0103979, 0.0103888, 0.0103788, 0.010369, 0.0103573", \
            "0.00993465, 0.0101808, 0.0101982, 0.0102017, 0.0101975, 0.0101908, 0.0101817", \
            "0.00977061, 0.0100408, 0.0100784, 0.0100983, 0.0101052, 0.0101055, 0.0101015", \
            "0.00965177, 0.00991576, 0.00997253, 0.0100131, 0.0100369, 0.0100491, 0.010054", \
            "0.00969411, 0.00988823, 0.00995312, 0.0100106, 0.0100534, 0.0100813, 0.0100988", \
            "0.0100691, 0.0101333, 0.0101744, 0.0102194, 0.0102673, 0.0103087, 0.0103395", \
            "0.0109835, 0.0109192, 0.0109487, 0.0109816, 0.011002, 0.011011, 0.0110306" \
          );
        }
      }
    }
  }
}
