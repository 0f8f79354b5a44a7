# embias_c2vanberkel_1 as embias/layout/lef.py wrote it before pins A and B were moved clear of the
# strap via stacks on the rails.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO embias_c2vanberkel_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN embias_c2vanberkel_1 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE EmbiasSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.465 1.345 0.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 4.48 1.685 4.64 ;
      LAYER Metal1 ;
        RECT 1.055 4.43 1.345 4.64 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.115 1.88 4.275 2.72 ;
      LAYER Metal1 ;
        RECT 3.975 1.75 4.185 2.04 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 5.28 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  PIN VBN
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 5.28 1.78 ;
    END
  END VBN
  PIN VBP
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 4.1 5.28 4.3 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 1.99 0.22 2.15 1.52 ;
      RECT 3.52 0.22 3.68 1.91 ;
      RECT 0.395 1.23 0.685 1.55 ;
      RECT 2.435 1.23 2.725 1.55 ;
      RECT 0.97 1.26 1.13 2.56 ;
      RECT 1.48 1.26 1.64 1.88 ;
      RECT 3.01 1.26 3.17 1.88 ;
      RECT 4.115 1.31 4.275 1.75 ;
      RECT 4.625 1.38 4.785 1.52 ;
      RECT 4.56 1.52 4.85 1.84 ;
      RECT 4.185 1.75 4.275 1.88 ;
      RECT 4.625 1.84 4.785 1.98 ;
      RECT 1.48 1.88 3.17 2.04 ;
      RECT 2.705 2.22 4.115 2.38 ;
      RECT 0.905 2.56 1.195 2.77 ;
      RECT 1.48 2.56 3.17 2.72 ;
      RECT 3.51 2.56 3.935 2.77 ;
      RECT 1.48 2.72 1.64 3.36 ;
      RECT 3.01 2.72 3.17 3.23 ;
      RECT 4.115 2.72 4.275 3.98 ;
      RECT 0.97 2.77 1.13 3.36 ;
      RECT 3.775 2.77 3.935 2.82 ;
      RECT 2.5 2.97 2.66 3.005 ;
      RECT 0.395 3.005 0.685 3.325 ;
      RECT 2.435 3.005 2.725 3.325 ;
      RECT 3.52 3.04 3.68 4.82 ;
      RECT 1.99 3.1 2.15 4.82 ;
      RECT 0.46 3.325 0.62 3.36 ;
      RECT 4.625 3.9 4.785 4.04 ;
      RECT 4.56 4.04 4.85 4.36 ;
      RECT 4.625 4.36 4.785 4.5 ;
    LAYER Metal2 ;
      RECT 0.395 1.29 2.725 1.49 ;
      RECT 4.555 1.44 4.855 1.92 ;
      RECT 0.905 2.565 3.8 2.765 ;
      RECT 0.395 3.065 2.725 3.265 ;
      RECT 4.555 3.96 4.855 4.44 ;
  END
END embias_c2vanberkel_1

END LIBRARY
