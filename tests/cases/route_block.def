VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN embias_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 22000 14000 ) ;
ROW ROW_0 EmbiasSite 1200 1000 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 EmbiasSite 1200 6040 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 11 ;
    - PHY_EDGE_ROW_0_Left_0 embias_ringend + SOURCE DIST + FIXED ( 1200 1000 ) N ;
    - PHY_EDGE_ROW_0_Right_1 embias_ringend + SOURCE DIST + FIXED ( 18960 1000 ) FN ;
    - PHY_EDGE_ROW_1_Left_2 embias_ringend + SOURCE DIST + FIXED ( 1200 6040 ) FS ;
    - PHY_EDGE_ROW_1_Right_3 embias_ringend + SOURCE DIST + FIXED ( 18960 6040 ) S ;
    - first embias_c2keeper_1 + PLACED ( 2640 1000 ) N ;
    - second embias_c2keeper_1 + PLACED ( 5040 6040 ) FS ;
    - third embias_c2keeper_1 + PLACED ( 7920 1000 ) FN ;
    - fourth embias_c2keeper_1 + PLACED ( 10320 6040 ) FS ;
    - FILLER_0_0 embias_fill_1 + SOURCE DIST + PLACED ( 6960 1000 ) N ;
    - FILLER_1_0 embias_fill_1 + SOURCE DIST + PLACED ( 2640 6040 ) FS ;
    - FILLER_1_1 embias_fill_1 + SOURCE DIST + PLACED ( 3120 6040 ) FS ;
END COMPONENTS
PINS 2 ;
    - start + NET start + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + PLACED ( 21900 2100 ) N ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal4 ( -100 -100 ) ( 100 100 )
        + PLACED ( 3000 13900 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal4 200 + SHAPE STRIPE ( 3000 0 ) ( 3000 14000 ) ;
END SPECIALNETS
NETS 2 ;
    - start ( PIN start ) ( first A ) + USE SIGNAL
      + ROUTED Metal2 ( 3120 2100 ) ( * 3600 )
      NEW Metal3 ( 3120 2100 ) ( 21900 * 0 )
      NEW Metal1 ( 3120 3600 ) Via1_XY
      NEW Metal2 ( 3120 2100 ) Via2_YX ;
    - middle ( first Q ) ( second A ) + USE SIGNAL
      + ROUTED Metal2 ( 6000 3180 ) ( * 8400 )
      NEW Metal2 ( 6000 8400 ) ( 5520 * )
      NEW Metal1 ( 6000 3180 ) Via1_XY
      NEW Metal1 ( 5520 8400 ) Via1_XY ;
END NETS
END DESIGN
