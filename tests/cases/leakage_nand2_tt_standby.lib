library (leakage_case_nand2_tt_standby) {
  leakage_power_unit : "1pW";
  cell (embias_nand2_1) {
    leakage_power () {
      when : "!A&!B";
      value : 31.0;
    }
    leakage_power () {
      when : "A&B";
      value : 120.0;
    }
  }
}
