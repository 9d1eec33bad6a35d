/* no_fall_power.lib    Driver without its fall_power table */
library (tiny) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, ff) ;
  nom_voltage : 3 ;
  power_lut_template (energy) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.2, 1.0") ;
    index_2 ("1, 10") ;
  }
  cell (INV_RA_X1) {
    pin (A) {
      direction : input ;
      capacitance : 4.0 ;
    }
    pin (Y) {
      direction : output ;
      internal_power () {
        related_pin : "A" ;
        rise_power (energy) {
          values ("10, 19", "14, 23") ;
        }
      }
    }
  }
  cell (TWO) {
    pin (A) {
      direction : input ;
      capacitance : 4.0 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 7.0 ;
    }
    pin (Y) {
      direction : output ;
    }
  }
}
