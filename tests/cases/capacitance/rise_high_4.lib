/* rise_high_4.lib
   Against 4.0 fF rise and 5.0 fF fall: rise 4 % high, fall 4 % low. */

library (rise_high_4) {
  capacitive_load_unit (1, ff) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (A) {
      direction : input ;
      capacitance : 4.8 ;
      rise_capacitance : 4.16 ;
      fall_capacitance : 4.8 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
