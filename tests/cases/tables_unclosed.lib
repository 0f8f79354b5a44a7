library (case_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1, 0.3");
  }
  cell (case_c2) {
    area : 24.19;
    pin (Q) {
      direction : "output";
      /* A arcs, one group per state of B */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.10, 0.20, 0.50, 1.00", \
            "0.30, 0.60, 0.90, 1.40", \
            "0.95, 1.30, 1.60, 2.10" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.02, 0.10, 0.40, 1.20", \
            "0.05, 0.12, 0.42, 1.22", \
            "0.30, 0.35, 0.60, 1.30" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1, 0.3");
          values ( \
            "0.40, 0.50, 0.80, 1.30", \
            "0.60, 0.90, 1.20, 1.70", \
            "1.25, 1.60, 1.90, 2.40" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_fall (delay_template) {
          values ("0.11, 0.21, 0.51, 1.01", "0.31, 0.61, 0.91, 1.41", "0.96, 1.31, 1.61, 2.11");
        }
      }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
}
