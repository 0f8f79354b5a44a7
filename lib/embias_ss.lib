library (embias_ss) {
  comment : "EMBIAS cells at ss, written by embias/models/liberty.py from our own ngspice runs on the netlists of signoff extract";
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
    cell_leakage_power : 838.0401;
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
      value : 819.7565;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 879.7094;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 1070.9375;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 870.9418;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 859.5849;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 527.3106;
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
      capacitance : 0.002633;
      rise_capacitance : 0.002719;
      rise_capacitance_range (0.002167, 0.003291);
      fall_capacitance : 0.002546;
      fall_capacitance_range (0.001821, 0.003281);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00170566, -0.00171256, -0.00171893, -0.00173199, -0.0017536, -0.00177849, -0.00180213");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00067128, 0.00067011, 0.00066872, 0.00066676, 0.00066476, 0.00066239, 0.00066187");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002632;
      rise_capacitance : 0.002596;
      rise_capacitance_range (0.002506, 0.002690);
      fall_capacitance : 0.002668;
      fall_capacitance_range (0.002451, 0.002907);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00178951, -0.00179657, -0.0017997, -0.00180207, -0.00180481, -0.00180696, -0.00180929");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00165119, 0.00165303, 0.00165594, 0.00166461, 0.00168603, 0.00172486, 0.00176854");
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
            "0.141379, 0.250619, 0.320406, 0.434682, 0.625253, 0.942412, 1.47061", \
            "0.173943, 0.282854, 0.352765, 0.467091, 0.657665, 0.974726, 1.50291", \
            "0.206904, 0.315458, 0.385453, 0.499923, 0.690576, 1.00764, 1.53579", \
            "0.268396, 0.377133, 0.447077, 0.561621, 0.752453, 1.06966, 1.59782", \
            "0.359394, 0.472038, 0.542439, 0.656912, 0.847648, 1.1649, 1.6931", \
            "0.483026, 0.607323, 0.677939, 0.793204, 0.98521, 1.30308, 1.83153", \
            "0.640914, 0.794949, 0.868653, 0.985341, 1.17868, 1.49931, 2.03148" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051104, 0.185117, 0.281356, 0.441116, 0.709587, 1.15687, 1.90188", \
            "0.051017, 0.185058, 0.280995, 0.441111, 0.709042, 1.15593, 1.9009", \
            "0.051104, 0.184941, 0.280994, 0.440803, 0.709043, 1.15628, 1.90137", \
            "0.055824, 0.185317, 0.280908, 0.440934, 0.709048, 1.15615, 1.90106", \
            "0.069237, 0.190075, 0.283918, 0.442422, 0.70932, 1.15614, 1.90103", \
            "0.094573, 0.200555, 0.290749, 0.447392, 0.713186, 1.15835, 1.90136", \
            "0.132409, 0.227604, 0.308025, 0.456899, 0.720208, 1.16487, 1.90755" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117101, 0.2112, 0.270595, 0.367851, 0.52998, 0.799725, 1.24895", \
            "0.147529, 0.241963, 0.301468, 0.398754, 0.560865, 0.830558, 1.27973", \
            "0.179212, 0.273902, 0.333562, 0.430971, 0.59315, 0.86287, 1.31204", \
            "0.232741, 0.330008, 0.38981, 0.487334, 0.649609, 0.919385, 1.36858", \
            "0.314614, 0.41774, 0.47926, 0.578412, 0.741071, 1.01111, 1.46048", \
            "0.438759, 0.555871, 0.619713, 0.721429, 0.888329, 1.16217, 1.61327", \
            "0.630547, 0.776728, 0.84709, 0.95489, 1.12831, 1.41035, 1.87215" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042157, 0.146336, 0.220151, 0.342883, 0.548758, 0.892211, 1.46458", \
            "0.042261, 0.146255, 0.22003, 0.342737, 0.548646, 0.892082, 1.46451", \
            "0.043009, 0.146309, 0.220028, 0.342714, 0.548586, 0.892018, 1.46442", \
            "0.049269, 0.148113, 0.220626, 0.342778, 0.548564, 0.891983, 1.46437", \
            "0.060279, 0.15424, 0.225977, 0.346353, 0.55011, 0.892001, 1.46434", \
            "0.078914, 0.163804, 0.233033, 0.35296, 0.556986, 0.897196, 1.46602", \
            "0.102625, 0.18206, 0.246495, 0.362547, 0.565226, 0.907409, 1.4767" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0062759, 0.00702184, 0.00723359, 0.00750998, 0.00793221, 0.0086193, 0.00975452", \
            "0.00624717, 0.00697067, 0.00720918, 0.00750594, 0.00793469, 0.00861754, 0.00974417", \
            "0.00622288, 0.00690419, 0.00716179, 0.00748598, 0.00793816, 0.00863409, 0.00976539", \
            "0.00626348, 0.00689309, 0.00716107, 0.00751194, 0.0079979, 0.00872095, 0.00986776", \
            "0.00645157, 0.00701739, 0.0072837, 0.00764804, 0.00816371, 0.00892281, 0.0100994", \
            "0.00694677, 0.00743458, 0.00769159, 0.00805547, 0.00858522, 0.0093759, 0.0105926", \
            "0.00805304, 0.00843558, 0.00868191, 0.00904013, 0.0095754, 0.0103854, 0.0116379" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103887, 0.0116679, 0.0122437, 0.0131537, 0.0146514, 0.0171319, 0.0212568", \
            "0.0103359, 0.0116717, 0.0122739, 0.0131985, 0.0147021, 0.0171839, 0.0213083", \
            "0.0105006, 0.0118584, 0.0124906, 0.0134398, 0.0149597, 0.0174507, 0.0215799", \
            "0.0109854, 0.0123651, 0.0130351, 0.0140238, 0.0155756, 0.0180877, 0.0222296", \
            "0.0120465, 0.0134473, 0.0141553, 0.0151986, 0.0168071, 0.0193651, 0.0235385", \
            "0.0141207, 0.0155985, 0.0163449, 0.0174439, 0.0191315, 0.021781, 0.0260359", \
            "0.0179514, 0.0196307, 0.0204552, 0.0216455, 0.023444, 0.0262325, 0.030657" \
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
            "0.131499, 0.240139, 0.309934, 0.424263, 0.614952, 0.93218, 1.46053", \
            "0.163935, 0.272344, 0.342113, 0.456428, 0.647044, 0.964199, 1.49236", \
            "0.19476, 0.303067, 0.372915, 0.487296, 0.677984, 0.995155, 1.52341", \
            "0.250808, 0.359597, 0.429443, 0.543901, 0.734674, 1.05192, 1.58016", \
            "0.337319, 0.450333, 0.520331, 0.634699, 0.825353, 1.14255, 1.67084", \
            "0.460762, 0.584302, 0.655118, 0.770212, 0.96158, 1.27916, 1.80763", \
            "0.625024, 0.773444, 0.847268, 0.96412, 1.1572, 1.47714, 2.00823" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051017, 0.185101, 0.281062, 0.441142, 0.709031, 1.15596, 1.90102", \
            "0.050953, 0.184789, 0.280997, 0.440762, 0.709207, 1.15651, 1.90156", \
            "0.05131, 0.184942, 0.280875, 0.440874, 0.708687, 1.15571, 1.90078", \
            "0.055413, 0.185114, 0.281028, 0.440866, 0.709168, 1.1564, 1.90138", \
            "0.066234, 0.189252, 0.283165, 0.441501, 0.709151, 1.1562, 1.90125", \
            "0.087143, 0.199007, 0.289725, 0.446049, 0.711889, 1.15722, 1.90098", \
            "0.120882, 0.22229, 0.305336, 0.455476, 0.718411, 1.16247, 1.90521" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117269, 0.211362, 0.270841, 0.368165, 0.530338, 0.800093, 1.2493", \
            "0.147523, 0.241773, 0.301299, 0.398638, 0.56081, 0.830539, 1.27971", \
            "0.175057, 0.269581, 0.329224, 0.426629, 0.588846, 0.858599, 1.30778", \
            "0.221887, 0.318986, 0.378741, 0.476238, 0.638532, 0.908333, 1.35755", \
            "0.293528, 0.397127, 0.458342, 0.556968, 0.719636, 0.989697, 1.43909", \
            "0.401052, 0.517604, 0.581521, 0.682963, 0.849153, 1.12222, 1.57328", \
            "0.563894, 0.705252, 0.774961, 0.881927, 1.05429, 1.3351, 1.7954" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042174, 0.146262, 0.220076, 0.342797, 0.548703, 0.892149, 1.46457", \
            "0.042215, 0.146257, 0.220003, 0.342714, 0.548626, 0.89204, 1.46444", \
            "0.042861, 0.146356, 0.220023, 0.342687, 0.548623, 0.891975, 1.46447", \
            "0.047755, 0.147694, 0.220467, 0.34274, 0.548612, 0.891925, 1.46444", \
            "0.057004, 0.153324, 0.224822, 0.345364, 0.549595, 0.892026, 1.46439", \
            "0.072932, 0.163591, 0.232942, 0.352203, 0.55552, 0.896073, 1.46555", \
            "0.095373, 0.181745, 0.247407, 0.363487, 0.565471, 0.906563, 1.47554" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0052423, 0.00592058, 0.00613907, 0.00643373, 0.00687695, 0.00758207, 0.00873117", \
            "0.0051498, 0.0058108, 0.00603694, 0.00633883, 0.00678714, 0.00749412, 0.00864185", \
            "0.00514502, 0.00578818, 0.00602593, 0.00634042, 0.00679935, 0.00751365, 0.00866569", \
            "0.00521677, 0.0058297, 0.00608043, 0.00641283, 0.00688946, 0.00761768, 0.00877936", \
            "0.00543532, 0.00600024, 0.00625801, 0.00660823, 0.00710811, 0.00785837, 0.00903778", \
            "0.00593625, 0.00643558, 0.00669097, 0.00705046, 0.00757104, 0.00834946, 0.00955751", \
            "0.00697259, 0.00738196, 0.00762937, 0.00798726, 0.00851938, 0.0093239, 0.0105698" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111244, 0.0124062, 0.0130008, 0.0139274, 0.0154378, 0.017927, 0.0220572", \
            "0.0110736, 0.0123765, 0.0129818, 0.0139164, 0.0154322, 0.0179247, 0.022057", \
            "0.0111957, 0.0125285, 0.0131497, 0.0140972, 0.0156222, 0.0181209, 0.022257", \
            "0.0115395, 0.0129242, 0.0135769, 0.0145515, 0.0160973, 0.0186103, 0.0227561", \
            "0.0123267, 0.0137595, 0.0144592, 0.0154854, 0.0170772, 0.0196254, 0.0237955", \
            "0.0139709, 0.0154723, 0.0162237, 0.0173207, 0.0189968, 0.0216306, 0.0258741", \
            "0.0171639, 0.018823, 0.0196425, 0.0208263, 0.0226143, 0.0253865, 0.0297908" \
          );
        }
      }
    }
  }
  cell (embias_c2sutherland_1) {
    area : 24.1920;
    cell_leakage_power : 653.7497;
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
      value : 533.4683;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 612.4130;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 767.4549;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 621.1762;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 913.7328;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 474.2527;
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
      capacitance : 0.003832;
      rise_capacitance : 0.003815;
      rise_capacitance_range (0.003623, 0.003998);
      fall_capacitance : 0.003849;
      fall_capacitance_range (0.003612, 0.004074);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00209353, -0.00209781, -0.00209866, -0.00210161, -0.00210274, -0.00210738, -0.00212212");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00201761, 0.00202365, 0.00202519, 0.00202825, 0.00204276, 0.00205938, 0.00205163");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.003447;
      rise_capacitance : 0.003476;
      rise_capacitance_range (0.003033, 0.003930);
      fall_capacitance : 0.003418;
      fall_capacitance_range (0.002889, 0.003949);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0018317, -0.00183453, -0.0018336, -0.00183371, -0.00183285, -0.00183055, -0.00182834");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00122836, 0.0012287, 0.00122644, 0.00122019, 0.00121582, 0.00120631, 0.0011716");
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
            "0.127437, 0.232151, 0.300182, 0.412021, 0.598834, 0.909817, 1.42777", \
            "0.158873, 0.263449, 0.331528, 0.44339, 0.630159, 0.941082, 1.45896", \
            "0.188395, 0.292965, 0.361119, 0.473051, 0.659863, 0.97077, 1.48868", \
            "0.240404, 0.346008, 0.414184, 0.526176, 0.713075, 1.02405, 1.54199", \
            "0.317092, 0.42646, 0.494808, 0.606806, 0.793578, 1.10452, 1.62251", \
            "0.417374, 0.536307, 0.604646, 0.716488, 0.903343, 1.2142, 1.73185", \
            "0.530805, 0.672248, 0.741799, 0.853364, 1.03968, 1.35028, 1.86802" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042138, 0.175101, 0.270835, 0.429929, 0.697047, 1.14216, 1.88347", \
            "0.042113, 0.174988, 0.27072, 0.429744, 0.696855, 1.14196, 1.88331", \
            "0.0424, 0.174822, 0.270706, 0.429679, 0.696634, 1.14166, 1.88314", \
            "0.04623, 0.175534, 0.270831, 0.429646, 0.696646, 1.14168, 1.88314", \
            "0.055456, 0.17875, 0.272643, 0.430783, 0.696667, 1.14124, 1.88278", \
            "0.073981, 0.186362, 0.276972, 0.433446, 0.698987, 1.14302, 1.88338", \
            "0.103576, 0.205889, 0.28887, 0.439411, 0.702095, 1.14531, 1.88495" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.132931, 0.22652, 0.284702, 0.379959, 0.538842, 0.803174, 1.24334", \
            "0.161506, 0.255102, 0.313326, 0.408596, 0.567455, 0.831747, 1.27186", \
            "0.187176, 0.280955, 0.339257, 0.434585, 0.593484, 0.857798, 1.29792", \
            "0.230127, 0.326051, 0.384458, 0.47987, 0.63884, 0.903214, 1.34339", \
            "0.289288, 0.389936, 0.448993, 0.54492, 0.703793, 0.968044, 1.40819", \
            "0.358127, 0.468644, 0.528405, 0.624331, 0.783611, 1.04838, 1.4882", \
            "0.418247, 0.548958, 0.611145, 0.707776, 0.866943, 1.13145, 1.5719" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039734, 0.144823, 0.220335, 0.346595, 0.559003, 0.913411, 1.50426", \
            "0.039744, 0.144713, 0.220269, 0.346493, 0.558904, 0.913339, 1.50412", \
            "0.040122, 0.144811, 0.220275, 0.346512, 0.558886, 0.913294, 1.50407", \
            "0.044201, 0.146047, 0.220774, 0.346625, 0.558913, 0.91331, 1.50399", \
            "0.052853, 0.150639, 0.224206, 0.348649, 0.55993, 0.913396, 1.50406", \
            "0.069333, 0.159625, 0.229956, 0.35243, 0.562731, 0.915603, 1.50522", \
            "0.095211, 0.179335, 0.243454, 0.360286, 0.566722, 0.918594, 1.50798" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00387623, 0.00424864, 0.00429426, 0.00432517, 0.0043476, 0.00436548, 0.00437446", \
            "0.00373414, 0.00409653, 0.00415475, 0.00419478, 0.0042215, 0.00424043, 0.00424974", \
            "0.00364638, 0.00399677, 0.00406804, 0.00412191, 0.00415936, 0.00418494, 0.00419849", \
            "0.00355307, 0.00387291, 0.00395627, 0.00402775, 0.00408273, 0.00412164, 0.00414469", \
            "0.00352712, 0.00378619, 0.00387178, 0.00395493, 0.00402733, 0.00408406, 0.00412287", \
            "0.00368742, 0.00385129, 0.00392763, 0.00401227, 0.00409453, 0.00416662, 0.00422277", \
            "0.00425312, 0.00427946, 0.00433464, 0.00440645, 0.00448963, 0.00457444, 0.00464988" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100439, 0.0104286, 0.0104711, 0.0105027, 0.0105288, 0.0105527, 0.0105761", \
            "0.00990008, 0.0102897, 0.0103416, 0.0103788, 0.0104074, 0.0104323, 0.0104563", \
            "0.00980429, 0.0101997, 0.0102652, 0.0103137, 0.0103501, 0.0103797, 0.0104066", \
            "0.00969863, 0.010083, 0.0101668, 0.0102345, 0.0102867, 0.0103277, 0.0103625", \
            "0.00968362, 0.0100125, 0.0101071, 0.0101909, 0.0102594, 0.0103143, 0.0103612", \
            "0.00990918, 0.0101384, 0.0102324, 0.0103275, 0.0104136, 0.0104848, 0.0105438", \
            "0.0106535, 0.0107484, 0.0108281, 0.0109231, 0.0110235, 0.0111185, 0.0112033" \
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
            "0.130407, 0.235363, 0.303315, 0.415047, 0.60175, 0.912625, 1.43058", \
            "0.161205, 0.265858, 0.333921, 0.445707, 0.632429, 0.943286, 1.46117", \
            "0.192257, 0.296764, 0.364922, 0.476825, 0.663633, 0.974517, 1.49239", \
            "0.247044, 0.352559, 0.420697, 0.532674, 0.719574, 1.03051, 1.54842", \
            "0.323543, 0.43252, 0.500929, 0.613102, 0.799815, 1.1107, 1.62861", \
            "0.418859, 0.538066, 0.605915, 0.717663, 0.904735, 1.21592, 1.73344", \
            "0.521198, 0.664847, 0.73336, 0.844132, 1.03014, 1.34083, 1.85898" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04228, 0.175223, 0.270939, 0.430031, 0.69685, 1.14184, 1.88333", \
            "0.042202, 0.175151, 0.270719, 0.429985, 0.697006, 1.14206, 1.88323", \
            "0.04247, 0.175143, 0.270635, 0.42993, 0.696901, 1.1419, 1.88303", \
            "0.047189, 0.175783, 0.270756, 0.429883, 0.696426, 1.14106, 1.88263", \
            "0.059187, 0.179315, 0.273325, 0.431489, 0.697186, 1.14129, 1.8823", \
            "0.081034, 0.18729, 0.27778, 0.434129, 0.700181, 1.14398, 1.88387", \
            "0.112646, 0.209192, 0.290307, 0.439777, 0.702971, 1.1468, 1.88692" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133039, 0.226655, 0.284774, 0.379979, 0.538831, 0.803163, 1.24337", \
            "0.160546, 0.254045, 0.312225, 0.407437, 0.566246, 0.830516, 1.27066", \
            "0.189084, 0.282719, 0.341043, 0.436351, 0.595206, 0.859487, 1.29962", \
            "0.236454, 0.332379, 0.390773, 0.486155, 0.645101, 0.909444, 1.3496", \
            "0.298517, 0.398276, 0.457452, 0.553902, 0.712744, 0.976937, 1.41706", \
            "0.368824, 0.477576, 0.536631, 0.632352, 0.791937, 1.05756, 1.49736", \
            "0.42861, 0.557467, 0.617978, 0.713427, 0.872182, 1.13682, 1.57792" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039775, 0.144921, 0.220441, 0.346716, 0.559191, 0.913561, 1.50435", \
            "0.039777, 0.144755, 0.220302, 0.346543, 0.558928, 0.913323, 1.50413", \
            "0.040219, 0.144862, 0.220286, 0.346553, 0.558953, 0.913346, 1.50406", \
            "0.045484, 0.146481, 0.220907, 0.346624, 0.558862, 0.913243, 1.50404", \
            "0.056112, 0.151488, 0.225379, 0.34983, 0.56067, 0.913469, 1.50394", \
            "0.075544, 0.160154, 0.230276, 0.353298, 0.564604, 0.91734, 1.50617", \
            "0.103077, 0.180023, 0.24308, 0.359915, 0.567265, 0.920155, 1.51017" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00479559, 0.00517789, 0.00520891, 0.00522074, 0.00522491, 0.00522883, 0.00523194", \
            "0.00464177, 0.00500521, 0.00506016, 0.00508925, 0.0050998, 0.00510253, 0.0051015", \
            "0.00449755, 0.00483808, 0.00491147, 0.00496306, 0.00499167, 0.00500477, 0.00500826", \
            "0.0043469, 0.00464959, 0.00473449, 0.00480807, 0.0048615, 0.00489374, 0.00490857", \
            "0.004323, 0.00455644, 0.00463919, 0.00472158, 0.00479402, 0.0048486, 0.00488228", \
            "0.00455384, 0.00468472, 0.00475592, 0.00483645, 0.00491606, 0.00498644, 0.00503985", \
            "0.00526574, 0.00524945, 0.00529841, 0.00536514, 0.00544464, 0.00552705, 0.00559847" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00948618, 0.00985509, 0.00988046, 0.00989593, 0.00990901, 0.00992328, 0.00993987", \
            "0.0092392, 0.00960935, 0.00965207, 0.00967751, 0.00969432, 0.00970892, 0.00972465", \
            "0.00908738, 0.00945817, 0.00952168, 0.00956501, 0.00959378, 0.00961505, 0.00963414", \
            "0.00897262, 0.00931934, 0.00940362, 0.0094715, 0.00952132, 0.00955706, 0.00958491", \
            "0.00901879, 0.00930727, 0.00940021, 0.00948545, 0.00955555, 0.00960973, 0.00965272", \
            "0.00940749, 0.00959073, 0.00967824, 0.00976971, 0.00985432, 0.00992394, 0.0099788", \
            "0.0103568, 0.0104015, 0.0104741, 0.0105637, 0.0106604, 0.0107525, 0.0108334" \
          );
        }
      }
    }
  }
  cell (embias_c2vanberkel_1) {
    area : 26.6112;
    cell_leakage_power : 594.7596;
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
      value : 506.7146;
    }
    leakage_power () {
      when : "!A&B&!Q";
      value : 584.6312;
    }
    leakage_power () {
      when : "!A&B&Q";
      value : 759.9257;
    }
    leakage_power () {
      when : "A&!B&!Q";
      value : 584.6312;
    }
    leakage_power () {
      when : "A&!B&Q";
      value : 759.9232;
    }
    leakage_power () {
      when : "A&B&Q";
      value : 372.7316;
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
      capacitance : 0.002609;
      rise_capacitance : 0.002617;
      rise_capacitance_range (0.002294, 0.002940);
      fall_capacitance : 0.002602;
      fall_capacitance_range (0.002256, 0.002958);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00083474, -0.00084421, -0.00085212, -0.00085837, -0.00087171, -0.00091318, -0.00098018");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00135726, 0.00133847, 0.00133273, 0.00132389, 0.001315, 0.00132371, 0.00138078");
        }
      }
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.002843;
      rise_capacitance : 0.002862;
      rise_capacitance_range (0.002601, 0.003133);
      fall_capacitance : 0.002823;
      fall_capacitance_range (0.002503, 0.003155);
      internal_power () {
        rise_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00139181, -0.0013942, -0.0013942, -0.00139141, -0.0013926, -0.00139004, -0.00138613");
        }
        fall_power (embias_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00193979, 0.00195635, 0.00195989, 0.00196609, 0.0019726, 0.0019728, 0.00198246");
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
            "0.115239, 0.220454, 0.288372, 0.400014, 0.58656, 0.897194, 1.41479", \
            "0.149069, 0.254149, 0.322201, 0.43393, 0.62055, 0.931249, 1.44883", \
            "0.18058, 0.285523, 0.353647, 0.46548, 0.652179, 0.962939, 1.48055", \
            "0.233607, 0.339813, 0.407868, 0.519715, 0.706463, 1.01725, 1.53496", \
            "0.308417, 0.419314, 0.487417, 0.599266, 0.785736, 1.09641, 1.61409", \
            "0.400968, 0.525292, 0.593016, 0.704187, 0.890549, 1.20109, 1.71821", \
            "0.495299, 0.649465, 0.718953, 0.828968, 1.01365, 1.32297, 1.83981" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040546, 0.173732, 0.269451, 0.428481, 0.695323, 1.1403, 1.88177", \
            "0.040492, 0.173558, 0.269418, 0.428472, 0.695559, 1.14062, 1.88194", \
            "0.040928, 0.173598, 0.269419, 0.428425, 0.695518, 1.14058, 1.88193", \
            "0.046753, 0.174615, 0.269642, 0.42836, 0.695344, 1.14035, 1.88179", \
            "0.060262, 0.178993, 0.272273, 0.430125, 0.696102, 1.14047, 1.88152", \
            "0.085776, 0.190641, 0.278914, 0.433639, 0.698575, 1.14195, 1.8817", \
            "0.126558, 0.222347, 0.298754, 0.443703, 0.703132, 1.14555, 1.88468" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112896, 0.205984, 0.263976, 0.35901, 0.517612, 0.781583, 1.22127", \
            "0.144488, 0.237669, 0.295736, 0.390829, 0.549461, 0.813458, 1.25317", \
            "0.173107, 0.266385, 0.324567, 0.419732, 0.578418, 0.842457, 1.28222", \
            "0.217325, 0.313225, 0.371386, 0.46654, 0.625246, 0.889315, 1.3291", \
            "0.274153, 0.375165, 0.433894, 0.529621, 0.688217, 0.952039, 1.39172", \
            "0.331972, 0.44595, 0.504975, 0.600057, 0.758688, 1.02309, 1.46234", \
            "0.358444, 0.499335, 0.561262, 0.656139, 0.813268, 1.07604, 1.5151" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037425, 0.143105, 0.218819, 0.345205, 0.557671, 0.912123, 1.5029", \
            "0.037465, 0.143076, 0.218787, 0.345173, 0.557641, 0.912085, 1.50281", \
            "0.038213, 0.143218, 0.218803, 0.345185, 0.557655, 0.912088, 1.50276", \
            "0.04407, 0.145087, 0.219685, 0.345315, 0.557603, 0.912029, 1.5028", \
            "0.05677, 0.150899, 0.224019, 0.348146, 0.559137, 0.912325, 1.5028", \
            "0.081476, 0.163937, 0.231957, 0.353068, 0.562918, 0.915334, 1.50447", \
            "0.122571, 0.197581, 0.25528, 0.366355, 0.569361, 0.919684, 1.50846" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00436783, 0.00471937, 0.00475821, 0.00478008, 0.00479107, 0.00479468, 0.00478431", \
            "0.00425655, 0.00459171, 0.00464938, 0.00468649, 0.00470633, 0.00471418, 0.00470689", \
            "0.00417022, 0.00448239, 0.00455237, 0.00460524, 0.00463876, 0.00465598, 0.00465534", \
            "0.004096, 0.00436331, 0.00443911, 0.00450615, 0.004557, 0.00458918, 0.00460052", \
            "0.00409798, 0.00429418, 0.00436627, 0.00443898, 0.00450373, 0.00455294, 0.00458112", \
            "0.00428267, 0.00436806, 0.00442627, 0.00449359, 0.00456187, 0.00462281, 0.0046681", \
            "0.00483247, 0.00474023, 0.00477607, 0.0048273, 0.00488822, 0.00495134, 0.0050046" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0077681, 0.0080773, 0.00810182, 0.00811529, 0.00812196, 0.0081245, 0.00812328", \
            "0.00764662, 0.00796829, 0.00800791, 0.00803126, 0.00804366, 0.00805025, 0.00805296", \
            "0.00756094, 0.00787831, 0.00793266, 0.00796925, 0.00799135, 0.00800474, 0.0080128", \
            "0.00748985, 0.00777657, 0.00784436, 0.00789752, 0.00793439, 0.0079591, 0.00797624", \
            "0.00750775, 0.00772214, 0.00779432, 0.00786045, 0.00791371, 0.00795334, 0.00798332", \
            "0.00774179, 0.00781269, 0.00787082, 0.00793464, 0.00799615, 0.00804859, 0.00809162", \
            "0.00838639, 0.00824328, 0.00827189, 0.00831428, 0.00835959, 0.00840168, 0.00844481" \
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
            "0.114284, 0.219045, 0.286802, 0.398304, 0.584739, 0.8953, 1.41286", \
            "0.147903, 0.252608, 0.320494, 0.432112, 0.618643, 0.929263, 1.44683", \
            "0.179146, 0.283804, 0.351784, 0.46352, 0.650142, 0.960819, 1.47842", \
            "0.231363, 0.337451, 0.405411, 0.517178, 0.703823, 1.01452, 1.53216", \
            "0.305237, 0.41593, 0.483974, 0.595795, 0.782215, 1.09283, 1.61041", \
            "0.396378, 0.520173, 0.587912, 0.699158, 0.885547, 1.19609, 1.7132", \
            "0.488914, 0.641876, 0.711308, 0.821457, 1.0063, 1.31576, 1.83265" \
          );
        }
        rise_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040569, 0.173738, 0.269478, 0.428434, 0.695414, 1.14041, 1.88187", \
            "0.040691, 0.173853, 0.269349, 0.428635, 0.695616, 1.14064, 1.88178", \
            "0.041214, 0.173858, 0.269362, 0.428603, 0.695608, 1.14065, 1.88182", \
            "0.046671, 0.174569, 0.269679, 0.428365, 0.69537, 1.14037, 1.88181", \
            "0.059518, 0.178909, 0.272268, 0.429936, 0.696141, 1.14064, 1.8819", \
            "0.08403, 0.189571, 0.278327, 0.433437, 0.69843, 1.14183, 1.88167", \
            "0.123463, 0.220028, 0.297073, 0.442851, 0.702844, 1.14505, 1.88429" \
          );
        }
        cell_fall (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111593, 0.204202, 0.26206, 0.357, 0.515545, 0.779506, 1.21926", \
            "0.142959, 0.235745, 0.293693, 0.38868, 0.547244, 0.811214, 1.25097", \
            "0.170961, 0.264, 0.322042, 0.417108, 0.575722, 0.839726, 1.27951", \
            "0.214019, 0.309759, 0.367867, 0.462928, 0.621554, 0.885571, 1.32537", \
            "0.268842, 0.369568, 0.428251, 0.523925, 0.682545, 0.946332, 1.386", \
            "0.323987, 0.437284, 0.496276, 0.591357, 0.749986, 1.01437, 1.4537", \
            "0.346366, 0.48622, 0.548028, 0.642959, 0.800207, 1.06305, 1.50215" \
          );
        }
        fall_transition (embias_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037486, 0.143222, 0.218839, 0.345239, 0.557758, 0.912176, 1.50297", \
            "0.037522, 0.143183, 0.218818, 0.345186, 0.557645, 0.912091, 1.50286", \
            "0.038437, 0.14328, 0.218817, 0.345157, 0.557621, 0.912029, 1.50286", \
            "0.044182, 0.14525, 0.21979, 0.345367, 0.557634, 0.912061, 1.50279", \
            "0.055917, 0.150641, 0.223939, 0.348101, 0.559137, 0.912312, 1.50277", \
            "0.079915, 0.163114, 0.23141, 0.352721, 0.562686, 0.915276, 1.50449", \
            "0.119651, 0.195619, 0.253968, 0.365617, 0.568948, 0.919415, 1.5083" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00393696, 0.00421852, 0.00423359, 0.00423579, 0.00423219, 0.00422618, 0.00421106", \
            "0.00381465, 0.00409294, 0.00413085, 0.00414923, 0.0041533, 0.00414957, 0.0041357", \
            "0.00371321, 0.0039836, 0.00403734, 0.0040734, 0.00409137, 0.00409614, 0.00408764", \
            "0.00362549, 0.00386491, 0.0039282, 0.00398113, 0.00401761, 0.00403699, 0.00403906", \
            "0.00361033, 0.00378827, 0.00385198, 0.00391419, 0.00396701, 0.00400418, 0.00402204", \
            "0.00379626, 0.00385713, 0.00390896, 0.00396903, 0.00402875, 0.00408, 0.00411544", \
            "0.00439899, 0.00426746, 0.00428573, 0.00431947, 0.00436593, 0.00441852, 0.00446253" \
          );
        }
        fall_power (embias_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00827846, 0.00849627, 0.00850105, 0.00849967, 0.0084958, 0.00849086, 0.00848426", \
            "0.00813997, 0.00838907, 0.00840962, 0.00841692, 0.00841675, 0.00841335, 0.00840797", \
            "0.00803423, 0.00829714, 0.00833441, 0.00835536, 0.00836426, 0.00836636, 0.00836458", \
            "0.0079467, 0.00819555, 0.0082489, 0.00828733, 0.00831038, 0.00832207, 0.00832671", \
            "0.00796231, 0.00814459, 0.00820564, 0.00825925, 0.00829937, 0.00832521, 0.00834021", \
            "0.00822321, 0.00825673, 0.00829797, 0.00834617, 0.0083944, 0.00843302, 0.00845953", \
            "0.00887622, 0.0087254, 0.00874284, 0.00876701, 0.00878798, 0.00880801, 0.00883367" \
          );
        }
      }
    }
  }
}
