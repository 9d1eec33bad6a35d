VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wide_first ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 75840 16800 ) ;
ROW ROW_0 spl13hv_site 2880 4200 N DO 146 BY 1 STEP 480 0 ;
ROW ROW_1 spl13hv_site 2880 8400 FS DO 146 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - tap_0_0 TAP + PLACED ( 2880 4200 ) N ;
    - tap_0_62 TAP + PLACED ( 32640 4200 ) N ;
    - tap_0_102 TAP + PLACED ( 51840 4200 ) N ;
    - tap_0_142 TAP + PLACED ( 71040 4200 ) N ;
    - tap_1_0 TAP + PLACED ( 2880 8400 ) FS ;
    - tap_1_50 TAP + PLACED ( 26880 8400 ) FS ;
    - tap_1_100 TAP + PLACED ( 50880 8400 ) FS ;
    - tap_1_142 TAP + PLACED ( 71040 8400 ) FS ;
END COMPONENTS
END DESIGN
