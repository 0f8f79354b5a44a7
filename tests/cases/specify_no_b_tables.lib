library (embias_case_tt) {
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
  cell (embias_c2case_1) {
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
