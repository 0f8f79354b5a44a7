VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN embias_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 28800 20160 ) ;
ROW ROW_0 EmbiasSite 4800 5040 N DO 40 BY 1 STEP 480 0 ;
ROW ROW_1 EmbiasSite 4800 10080 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - PHY_EDGE_ROW_0_Left_0 embias_ringend + SOURCE DIST + FIXED ( 4800 5040 ) N ;
    - PHY_EDGE_ROW_0_Right_1 embias_ringend + SOURCE DIST + FIXED ( 22560 5040 ) FN ;
    - PHY_EDGE_ROW_1_Left_2 embias_ringend + SOURCE DIST + FIXED ( 4800 10080 ) FS ;
    - PHY_EDGE_ROW_1_Right_3 embias_ringend + SOURCE DIST + FIXED ( 22560 10080 ) S ;
    - far_0 embias_far_1 ;
    - far_1 embias_far_1 ;
    - near_0 embias_near_1 ;
    - near_1 embias_near_1 ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 200 + SHAPE STRIPE ( 7440 0 ) ( 7440 20160 )
      NEW Metal4 200 + SHAPE STRIPE ( 18960 0 ) ( 18960 20160 )
      NEW Metal2 200 + SHAPE DRCFILL ( 7440 9720 ) ( 7440 10440 )
      NEW Metal1 0 + SHAPE STRIPE ( 7440 10080 ) via1_2_200_440_1_1_410_410
      NEW Metal2 200 + SHAPE DRCFILL ( 18960 9720 ) ( 18960 10440 )
      NEW Metal1 0 + SHAPE STRIPE ( 18960 10080 ) via1_2_200_440_1_1_410_410 ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 200 + SHAPE STRIPE ( 8400 0 ) ( 8400 20160 )
      NEW Metal4 200 + SHAPE STRIPE ( 19920 0 ) ( 19920 20160 )
      NEW Metal2 200 + SHAPE DRCFILL ( 8400 4680 ) ( 8400 5400 )
      NEW Metal1 0 + SHAPE STRIPE ( 8400 5040 ) via1_2_200_440_1_1_410_410
      NEW Metal2 200 + SHAPE DRCFILL ( 8400 14760 ) ( 8400 15480 )
      NEW Metal1 0 + SHAPE STRIPE ( 8400 15120 ) via1_2_200_440_1_1_410_410
      NEW Metal2 200 + SHAPE DRCFILL ( 19920 4680 ) ( 19920 5400 )
      NEW Metal1 0 + SHAPE STRIPE ( 19920 5040 ) via1_2_200_440_1_1_410_410
      NEW Metal2 200 + SHAPE DRCFILL ( 19920 14760 ) ( 19920 15480 )
      NEW Metal1 0 + SHAPE STRIPE ( 19920 15120 ) via1_2_200_440_1_1_410_410 ;
END SPECIALNETS
END DESIGN
