/* context.lib    XOR and multiplexer cells of the context adder tests */
/* At a 0.2 ns slew XOR B to X takes 0.50 ns, the slowest; A to X has the      */
/* slowest transition, 0.25 ns, at which XOR A to X takes 0.35 ns and MUX S to  */
/* X 0.25 ns. Loads do not change any value.                                    */
library (context) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (grid) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3") ;
    index_2 ("1, 21") ;
  }
  cell (XOR) {
    area : 10.0 ;
    pin (A) {
      direction : input ;
      capacitance : 2.0 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 3.0 ;
    }
    pin (X) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (grid) {
          values ("0.20, 0.20", "0.40, 0.40") ;
        }
        cell_fall (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        rise_transition (grid) {
          values ("0.25, 0.25", "0.25, 0.25") ;
        }
        fall_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
      timing () {
        related_pin : "B" ;
        cell_rise (grid) {
          values ("0.50, 0.50", "0.50, 0.50") ;
        }
        cell_fall (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        rise_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        fall_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
    }
  }
  cell (MUX) {
    area : 12.0 ;
    pin (A0) {
      direction : input ;
      capacitance : 1.0 ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 1.5 ;
    }
    pin (S) {
      direction : input ;
      capacitance : 4.0 ;
    }
    pin (X) {
      direction : output ;
      timing () {
        related_pin : "A0" ;
        cell_rise (grid) {
          values ("0.20, 0.20", "0.20, 0.20") ;
        }
        cell_fall (grid) {
          values ("0.20, 0.20", "0.20, 0.20") ;
        }
        rise_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        fall_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
      timing () {
        related_pin : "A1" ;
        cell_rise (grid) {
          values ("0.20, 0.20", "0.20, 0.20") ;
        }
        cell_fall (grid) {
          values ("0.20, 0.20", "0.20, 0.20") ;
        }
        rise_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        fall_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
      timing () {
        related_pin : "S" ;
        cell_rise (grid) {
          values ("0.10, 0.10", "0.30, 0.30") ;
        }
        cell_fall (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        rise_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
        fall_transition (grid) {
          values ("0.10, 0.10", "0.10, 0.10") ;
        }
      }
    }
  }
}
