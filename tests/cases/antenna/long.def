# INV_RA_X1 input A on 865 um of Metal2, area ratio 201.0 against the Metal2 limit of 200
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 870000 ) ;

COMPONENTS 1 ;
  - u1 INV_RA_X1 + PLACED ( 0 0 ) N ;
END COMPONENTS

NETS 1 ;
  - a ( u1 A )
    + ROUTED Metal2 ( 720 1700 ) ( 720 866700 ) ;
END NETS

END DESIGN
