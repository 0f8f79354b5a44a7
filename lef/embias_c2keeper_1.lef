VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_c2keeper_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_c2keeper_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 0.92 2.69 1.08 ;
      LAYER Metal1 ;
        RECT 2.015 0.87 2.305 1.08 ;
      LAYER Metal1 ;
        RECT 2.015 0.87 2.785 1.08 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.575 2.3 3.335 2.46 ;
      LAYER Metal1 ;
        RECT 2.975 2.3 3.265 2.51 ;
      LAYER Metal1 ;
        RECT 2.975 2.3 3.745 2.51 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 1.96 0.62 2.8 ;
      LAYER Metal1 ;
        RECT 0.615 1.83 0.825 2.12 ;
      LAYER Metal1 ;
        RECT 0.095 1.91 0.865 2.12 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 4.32 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 4.32 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.22 1.265 1.93 ;
      RECT 3.13 0.22 3.29 1.66 ;
      RECT 0.46 1.33 0.62 1.83 ;
      RECT 3.64 1.38 3.8 1.52 ;
      RECT 2.225 1.4 2.385 2.3 ;
      RECT 3.575 1.52 3.865 1.84 ;
      RECT 0.46 1.83 0.615 1.91 ;
      RECT 3.64 1.84 3.8 1.98 ;
      RECT 0.8 2.3 2.385 2.46 ;
      RECT 2.225 2.46 2.385 4.39 ;
      RECT 0.62 2.64 1.875 2.8 ;
      RECT 0.46 2.8 0.62 3.98 ;
      RECT 1.105 3.04 1.265 4.82 ;
      RECT 3.13 3.11 3.29 4.82 ;
      RECT 3.64 3.9 3.8 4.04 ;
      RECT 3.575 4.04 3.865 4.36 ;
      RECT 3.64 4.36 3.8 4.5 ;
    LAYER Metal2 ;
      RECT 3.57 1.44 3.87 1.92 ;
      RECT 3.57 3.96 3.87 4.44 ;
  END
END embias_c2keeper_1

END LIBRARY
