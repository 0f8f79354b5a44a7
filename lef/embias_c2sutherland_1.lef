VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_c2sutherland_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_c2sutherland_1 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.59 2.64 3.17 2.8 ;
      LAYER Metal1 ;
        RECT 2.975 2.64 3.265 2.85 ;
      LAYER Metal1 ;
        RECT 2.495 2.64 3.265 2.85 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 0.94 2.405 1.1 ;
      LAYER Metal1 ;
        RECT 1.535 0.89 1.825 1.1 ;
      LAYER Metal1 ;
        RECT 1.535 0.89 2.305 1.1 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.54 1.96 3.7 2.8 ;
      LAYER Metal1 ;
        RECT 3.495 2.64 3.705 2.93 ;
      LAYER Metal1 ;
        RECT 3.455 2.64 4.225 2.85 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.8 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 4.8 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 4.8 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 0.835 0.22 0.995 1.29 ;
      RECT 2.895 0.22 3.055 1.66 ;
      RECT 1.175 0.94 1.225 1.1 ;
      RECT 2.405 0.94 2.455 1.1 ;
      RECT 0.46 1.29 0.62 1.96 ;
      RECT 0.835 1.29 1.13 1.45 ;
      RECT 1.48 1.29 1.64 1.96 ;
      RECT 1.99 1.29 2.15 2.3 ;
      RECT 3.54 1.31 3.7 1.96 ;
      RECT 4.05 1.38 4.21 1.52 ;
      RECT 0.97 1.45 1.13 1.55 ;
      RECT 3.985 1.52 4.275 1.84 ;
      RECT 4.05 1.84 4.21 1.98 ;
      RECT 0.46 1.96 1.64 2.12 ;
      RECT 1.99 2.3 3.36 2.46 ;
      RECT 1.99 2.46 2.15 3.28 ;
      RECT 0.46 2.64 1.64 2.8 ;
      RECT 0.46 2.8 0.62 3.28 ;
      RECT 1.48 2.8 1.64 3.28 ;
      RECT 3.54 2.93 3.7 4.13 ;
      RECT 0.97 3.02 1.13 4.82 ;
      RECT 2.895 3.04 3.055 4.82 ;
      RECT 4.05 3.9 4.21 4.04 ;
      RECT 3.985 4.04 4.275 4.36 ;
      RECT 1.67 4.13 1.96 4.45 ;
      RECT 3.475 4.13 3.765 4.45 ;
      RECT 4.05 4.36 4.21 4.5 ;
    LAYER Metal2 ;
      RECT 3.98 1.44 4.28 1.92 ;
      RECT 3.98 3.96 4.28 4.44 ;
      RECT 1.67 4.19 3.765 4.39 ;
  END
END embias_c2sutherland_1

END LIBRARY
