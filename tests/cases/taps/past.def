VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN past ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 97440 16800 ) ;
ROW ROW_0 spl13hv_site 2880 4200 N DO 191 BY 1 STEP 480 0 ;
ROW ROW_1 spl13hv_site 2880 8400 FS DO 191 BY 1 STEP 480 0 ;
COMPONENTS 9 ;
    - tap_0_0 TAP + PLACED ( 2880 4200 ) N ;
    - tap_0_62 TAP + PLACED ( 32640 4200 ) N ;
    - tap_0_124 TAP + PLACED ( 62400 4200 ) N ;
    - tap_0_187 TAP + PLACED ( 92640 4200 ) N ;
    - tap_1_0 TAP + PLACED ( 2880 8400 ) FS ;
    - tap_1_40 TAP + PLACED ( 22080 8400 ) FS ;
    - tap_1_100 TAP + PLACED ( 50880 8400 ) FS ;
    - tap_1_160 TAP + PLACED ( 79680 8400 ) FS ;
    - tap_1_187 TAP + PLACED ( 92640 8400 ) FS ;
END COMPONENTS
END DESIGN
