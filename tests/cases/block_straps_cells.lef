VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_ringend
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SITE EmbiasSite ;
END embias_ringend

MACRO embias_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE EmbiasSite ;
END embias_fill_1

MACRO embias_near_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.465 1.345 0.785 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.3 0.385 2.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END embias_near_1

MACRO embias_far_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.3 0.865 2.6 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END embias_far_1

END LIBRARY
