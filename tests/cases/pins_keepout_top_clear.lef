VERSION 5.8 ;
MACRO case_cell
  CLASS CORE ;
  SIZE 0.96 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 4.22 0.385 4.43 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS

END case_cell
END LIBRARY
