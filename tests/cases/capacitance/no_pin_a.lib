/* no_pin_a.lib
   INV_RA_X1 without pin A. */

library (no_pin_a) {
  capacitive_load_unit (1, ff) ;

  cell (INV_RA_X1) {
    area : 20.16 ;
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }
}
