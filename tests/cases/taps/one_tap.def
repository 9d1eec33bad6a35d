VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 96960 16800 ) ;
ROW ROW_0 spl13hv_site 2880 4200 N DO 190 BY 1 STEP 480 0 ;
ROW ROW_1 spl13hv_site 2880 8400 FS DO 190 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - tap_0_0 TAP + PLACED ( 2880 4200 ) N ;
    - tap_1_186 TAP + PLACED ( 92160 8400 ) FS ;
END COMPONENTS
END DESIGN
