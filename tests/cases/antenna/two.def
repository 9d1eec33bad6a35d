# Two INV_RA_X1 inputs on one net of 2 x 865 um of Metal2, one net and two pins over
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN antenna ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 870000 ) ;

COMPONENTS 2 ;
  - u1 INV_RA_X1 + PLACED ( 0 0 ) N ;
  - u2 INV_RA_X1 + PLACED ( 4800 0 ) N ;
END COMPONENTS

NETS 1 ;
  - a ( u1 A ) ( u2 A )
    + ROUTED Metal2 ( 720 1700 ) ( 720 866700 )
    NEW Metal2 ( 5520 1700 ) ( 5520 866700 ) ;
END NETS

END DESIGN
