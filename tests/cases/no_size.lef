MACRO embias_c2keeper_1
  CLASS CORE ;
END embias_c2keeper_1
