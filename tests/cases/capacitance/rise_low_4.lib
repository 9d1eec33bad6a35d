/* rise_low_4.lib
   Against 4.0 fF rise and 5.0 fF fall: rise 4 % low, fall 4 % high. */

library (rise_low_4) {
  capacitive_load_unit (1, ff) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (A) {
      direction : input ;
      capacitance : 5.2 ;
      rise_capacitance : 3.84 ;
      fall_capacitance : 5.2 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
