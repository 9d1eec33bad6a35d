/* rise_low_6.lib
   Against 4.0 fF rise and 5.0 fF fall: rise 6 % low. */

library (rise_low_6) {
  capacitive_load_unit (1, ff) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (A) {
      direction : input ;
      capacitance : 5.0 ;
      rise_capacitance : 3.76 ;
      fall_capacitance : 5.0 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
