library (leakage_case_nand2_output_when) {
  leakage_power_unit : "1pW";
  cell (embias_nand2_1) {
    leakage_power () {
      when : "A&B&!Y";
      value : 165.0;
    }
  }
}
