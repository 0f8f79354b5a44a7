VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_c2plus_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_c2plus_1 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.96 1.88 2.12 ;
      LAYER Metal1 ;
        RECT 1.535 1.91 1.825 2.12 ;
      LAYER Metal1 ;
        RECT 1.055 1.91 1.825 2.12 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.33 2.64 2.84 2.8 ;
      LAYER Metal1 ;
        RECT 2.495 2.59 2.785 2.8 ;
      LAYER Metal1 ;
        RECT 2.495 2.59 3.265 2.8 ;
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
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 3.84 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 3.84 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.22 1.265 1.66 ;
      RECT 1.615 1.29 1.775 1.315 ;
      RECT 2.125 1.29 2.285 2.3 ;
      RECT 0.46 1.31 0.62 1.83 ;
      RECT 1.55 1.315 1.84 1.635 ;
      RECT 2.57 1.315 2.86 1.635 ;
      RECT 3.145 1.38 3.305 1.52 ;
      RECT 3.08 1.52 3.37 1.84 ;
      RECT 2.635 1.635 2.795 1.66 ;
      RECT 0.46 1.83 0.615 1.91 ;
      RECT 3.145 1.84 3.305 1.98 ;
      RECT 0.8 2.3 2.285 2.46 ;
      RECT 1.615 2.46 1.775 3.28 ;
      RECT 0.46 2.8 0.62 4.13 ;
      RECT 2.635 3.02 2.795 4.82 ;
      RECT 1.105 3.04 1.265 4.82 ;
      RECT 3.145 3.9 3.305 4.04 ;
      RECT 3.08 4.04 3.37 4.36 ;
      RECT 0.395 4.13 0.685 4.45 ;
      RECT 1.805 4.13 2.095 4.45 ;
      RECT 3.145 4.36 3.305 4.5 ;
    LAYER Metal2 ;
      RECT 1.55 1.375 2.86 1.575 ;
      RECT 3.075 1.44 3.375 1.92 ;
      RECT 3.075 3.96 3.375 4.44 ;
      RECT 0.395 4.19 2.095 4.39 ;
  END
END embias_c2plus_1

END LIBRARY
