VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_nand2_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.915 1.345 1.125 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 2.46 1.89 2.62 ;
      LAYER Metal1 ;
        RECT 1.535 2.41 1.825 2.62 ;
      LAYER Metal1 ;
        RECT 1.535 2.41 2.305 2.62 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 2.12 0.62 2.96 ;
      LAYER Metal1 ;
        RECT 0.615 2.46 0.825 2.75 ;
      LAYER Metal1 ;
        RECT 0.095 2.435 0.865 2.645 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 2.88 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 2.88 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 1.615 0.22 1.775 1.91 ;
      RECT 0.46 1.31 0.62 2.12 ;
      RECT 2.125 1.38 2.285 1.52 ;
      RECT 2.06 1.52 2.35 1.84 ;
      RECT 2.125 1.84 2.285 1.98 ;
      RECT 0.46 2.96 0.62 3.35 ;
      RECT 1.105 3.04 1.265 4.82 ;
      RECT 1.615 3.04 1.775 3.35 ;
      RECT 0.395 3.35 0.685 3.67 ;
      RECT 1.55 3.35 1.84 3.67 ;
      RECT 0.46 3.67 0.62 3.98 ;
      RECT 1.615 3.67 1.775 3.98 ;
      RECT 2.125 3.9 2.285 4.04 ;
      RECT 2.06 4.04 2.35 4.36 ;
      RECT 2.125 4.36 2.285 4.5 ;
    LAYER Metal2 ;
      RECT 2.055 1.44 2.355 1.92 ;
      RECT 0.395 3.41 1.84 3.61 ;
      RECT 2.055 3.96 2.355 4.44 ;
  END
END embias_nand2_1

END LIBRARY
