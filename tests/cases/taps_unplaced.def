# A TAP component with no placement.
VERSION 5.8 ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 55200 19040 ) ;
ROW ROW_0 atpex7t 5520 4760 N DO 96 BY 1 STEP 460 0 ;
ROW ROW_1 atpex7t 5520 7140 FS DO 96 BY 1 STEP 460 0 ;
ROW ROW_2 atpex7t 5520 9520 N DO 96 BY 1 STEP 460 0 ;
ROW ROW_3 atpex7t 5520 11900 FS DO 96 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - TAP_0_0 TAP + SOURCE DIST + FIXED ( 20240 4760 ) N ;
    - TAP_0_1 TAP + SOURCE DIST + FIXED ( 34960 4760 ) N ;
    - TAP_1_0 TAP + SOURCE DIST + FIXED ( 34960 7140 ) FS ;
    - TAP_2_0 TAP + SOURCE DIST + FIXED ( 20240 9520 ) N ;
    - TAP_3_0 TAP + SOURCE DIST + FIXED ( 20240 11900 ) FS ;
    - TAP_3_1 TAP ;
END COMPONENTS
END DESIGN
