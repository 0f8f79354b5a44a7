VERSION 5.8 ;
MACRO sg13g2_o21ai_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1 BY 2 ;
END sg13g2_o21ai_1
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 2 BY 2 ;
END sg13g2_inv_1
MACRO sg13g2_a21o_1
  CLASS CORE ;
  SIZE 3 BY 2 ;
END sg13g2_a21o_1
END LIBRARY
