VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 96960 16800 ) ;
ROW ROW_0 spl13hv_site 2880 4200 N DO 190 BY 1 STEP 480 0 ;
ROW ROW_1 spl13hv_site 2880 8400 FS DO 190 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - tap_0_0 TAP + PLACED ( 2880 4200 ) N ;
    - tap_0_62 TAP + PLACED ( 32640 4200 ) N ;
    - tap_0_124 TAP + PLACED ( 62400 4200 ) N ;
    - tap_0_186 TAP + PLACED ( 92160 4200 ) N ;
END COMPONENTS
END DESIGN
