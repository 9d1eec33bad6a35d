/* unit_pf.lib
   Values equal to 4.0 fF rise and 5.0 fF fall, but in pF. */

library (unit_pf) {
  capacitive_load_unit (1, pf) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (A) {
      direction : input ;
      capacitance : 0.005 ;
      rise_capacitance : 0.004 ;
      fall_capacitance : 0.005 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
