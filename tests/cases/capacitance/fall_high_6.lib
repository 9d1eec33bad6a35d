/* fall_high_6.lib
   Against 4.0 fF rise and 5.0 fF fall: fall 6 % high. */

library (fall_high_6) {
  capacitive_load_unit (1, ff) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (A) {
      direction : input ;
      capacitance : 5.3 ;
      rise_capacitance : 4.0 ;
      fall_capacitance : 5.3 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
