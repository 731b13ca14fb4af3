/* Test library for the qa checks; every number is made up. */
library (qa_pads) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("1, 3");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pin (c2p_en) {
      direction : input;
      capacitance : 0.004;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.15;
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.5, 0.5", "0.7, 0.7");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("1.5, 1.5", "1.5, 1.5");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.9, 1.1", "0.9, 1.1");
        }
      }
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.2;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("1.3, 1.7", "1.5, 1.9");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.5, 0.9", "0.5, 0.9");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.8, 1.2", "1, 1.4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.3, 0.7", "0.3, 0.7");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("1.2, 1.2", "1.2, 1.2");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("0.6, 0.6", "0.6, 0.6");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("2.4, 2.4", "2.4, 2.4");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("1, 3");
          values ("1.8, 1.8", "1.8, 1.8");
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.02, 0.06");
          values ("0.05, 0.07", "-0.01, 0.01");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.02, 0.06");
          values ("0.06, 0.1", "0.06, 0.1");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.02, 0.06");
          values ("0.4, 0.44", "0.5, 0.54");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.02, 0.06");
          values ("0.12, 0.14", "0.12, 0.14");
        }
      }
    }
  }
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      is_pad : true;
      capacitance : 0.11;
    }
  }
}
