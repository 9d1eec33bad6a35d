/* tiny_swapped.lib    The two arcs of tiny.lib in the other order */
library (tiny) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (grid) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("1, 21") ;
  }
  cell (TWO) {
    area : 10.0 ;
    pin (A) {
      direction : input ;
      capacitance : 2.0 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 3.0 ;
    }
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "B" ;
        cell_rise (grid) {
          values ("0.50, 0.70", "0.60, 0.80") ;
        }
        cell_fall (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
      timing () {
        related_pin : "A" ;
        cell_rise (grid) {
          values ("0.10, 0.30", "0.20, 0.40") ;
        }
        cell_fall (grid) {
          values ("0.10, 0.20", "0.10, 0.20") ;
        }
      }
    }
  }
}
