VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 96960 16800 ) ;
COMPONENTS 1 ;
    - tap_0_0 TAP + PLACED ( 2880 4200 ) N ;
END COMPONENTS
END DESIGN
