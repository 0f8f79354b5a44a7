library (embias_drive_variants) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.015, 0.3");
  }
  cell (embias_c2resetcase_1) {
    pin (Q) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2000", "0.080, 1.2000");
        }
        fall_transition (delay_template) {
          values ("0.070, 0.9000", "0.080, 0.9000");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.1900", "0.080, 1.1900");
        }
        fall_transition (delay_template) {
          values ("0.070, 0.8900", "0.080, 0.8900");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2200", "0.080, 1.2200");
        }
        fall_transition (delay_template) {
          values ("0.070, 0.9300", "0.080, 0.9300");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (RN) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (embias_c2pluscase_1) {
    pin (Q) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2100", "0.080, 1.2100");
        }
        fall_transition (delay_template) {
          values ("0.070, 0.9100", "0.080, 0.9100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2300", "0.080, 1.2300");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (embias_c2risecase_1) {
    pin (Q) {
      direction : "output";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2100", "0.080, 1.2100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        rise_transition (delay_template) {
          values ("0.070, 1.2300", "0.080, 1.2300");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
