MACRO embias_c2keeper_1
  CLASS CORE ;
  SIZE 4.32 BY 5.04 ;
END embias_c2keeper_1
