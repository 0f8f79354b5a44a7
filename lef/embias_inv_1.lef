VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_inv_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 2.46 1.38 2.62 ;
      LAYER Metal1 ;
        RECT 1.055 2.41 1.345 2.62 ;
      LAYER Metal1 ;
        RECT 1.055 2.41 1.825 2.62 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.46 2.12 0.62 2.96 ;
      LAYER Metal1 ;
        RECT 0.615 1.99 0.825 2.28 ;
      LAYER Metal1 ;
        RECT 0.095 2.07 0.865 2.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 2.4 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 2.4 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 1.105 0.22 1.265 1.91 ;
      RECT 0.46 1.31 0.62 1.99 ;
      RECT 1.615 1.38 1.775 1.52 ;
      RECT 1.55 1.52 1.84 1.84 ;
      RECT 1.615 1.84 1.775 1.98 ;
      RECT 0.46 1.99 0.615 2.07 ;
      RECT 0.46 2.96 0.62 3.98 ;
      RECT 1.105 3.04 1.265 4.82 ;
      RECT 1.615 3.9 1.775 4.04 ;
      RECT 1.55 4.04 1.84 4.36 ;
      RECT 1.615 4.36 1.775 4.5 ;
    LAYER Metal2 ;
      RECT 1.545 1.44 1.845 1.92 ;
      RECT 1.545 3.96 1.845 4.44 ;
  END
END embias_inv_1

END LIBRARY
