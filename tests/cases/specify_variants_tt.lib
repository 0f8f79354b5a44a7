library (embias_variants_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.02");
  }
  cell (embias_c2resetcase_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.100, 0.140", "0.145, 0.185");
        }
        cell_fall (delay_template) {
          values ("0.110, 0.150", "0.155, 0.195");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.120, 0.160", "0.165, 0.205");
        }
        cell_fall (delay_template) {
          values ("0.105, 0.145", "0.150, 0.190");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.080, 0.120", "0.125, 0.165");
        }
        cell_fall (delay_template) {
          values ("0.070, 0.110", "0.115, 0.155");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (embias_c2pluscase_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.100, 0.140", "0.145, 0.185");
        }
        cell_fall (delay_template) {
          values ("0.110, 0.150", "0.155, 0.195");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.120, 0.160", "0.165, 0.205");
        }
        rise_transition (delay_template) {
          values ("0.020, 0.030", "0.025, 0.035");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
}
