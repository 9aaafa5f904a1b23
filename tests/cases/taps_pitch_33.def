# Four rows of TAPs placed at a pitch of 33 sites, one more than the template's.
VERSION 5.8 ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 55200 19040 ) ;
ROW ROW_0 atpex7t 5520 4760 N DO 96 BY 1 STEP 460 0 ;
ROW ROW_1 atpex7t 5520 7140 FS DO 96 BY 1 STEP 460 0 ;
ROW ROW_2 atpex7t 5520 9520 N DO 96 BY 1 STEP 460 0 ;
ROW ROW_3 atpex7t 5520 11900 FS DO 96 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - TAP_0_0 TAP + SOURCE DIST + FIXED ( 20700 4760 ) N ;
    - TAP_0_1 TAP + SOURCE DIST + FIXED ( 35880 4760 ) N ;
    - TAP_1_0 TAP + SOURCE DIST + FIXED ( 35880 7140 ) FS ;
    - TAP_2_0 TAP + SOURCE DIST + FIXED ( 20700 9520 ) N ;
    - TAP_3_0 TAP + SOURCE DIST + FIXED ( 20700 11900 ) FS ;
    - TAP_3_1 TAP + SOURCE DIST + FIXED ( 35880 11900 ) FS ;
END COMPONENTS
END DESIGN
