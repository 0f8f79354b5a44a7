library (leakage_case_nand2_tt) {
  leakage_power_unit : "1pW";
  cell (embias_nand2_1) {
    leakage_power () {
      when : "!A&!B";
      value : 49.0;
    }
    leakage_power () {
      when : "A&B";
      value : 165.0;
    }
  }
}
