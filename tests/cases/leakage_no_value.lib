library (leakage_case_tt) {
  leakage_power_unit : "1pW";
  cell (embias_c2keeper_1) {
    leakage_power () {
      when : "!A&!B&!Q";
      value : 200.0;
    }
    leakage_power () {
      when : "A&B&Q";

    }
  }
}
