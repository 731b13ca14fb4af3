/* Test library for the unseen points row; every number is made up. */
library (qa_unseen) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      is_pad : true;
      capacitance : 0.11;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          index_1 ("0.1, 0.5, 1.5, 3");
          index_2 ("0.02, 0.06, 0.1");
          values ( \
            "0.05, 0.07, 0.09", \
            "-0.01, 0.01, 0.03", \
            "-0.2, -0.18, -0.16", \
            "-0.5, -0.48, -0.46" \
          );
        }
        rise_transition (delay_4x3) {
          index_1 ("0.1, 0.5, 1.5, 3");
          index_2 ("0.02, 0.06, 0.1");
          values ( \
            "0.06, 0.1, 0.14", \
            "0.065, 0.105, 0.145", \
            "0.08, 0.12, 0.16", \
            "0.1, 0.14, 0.18" \
          );
        }
        cell_fall (delay_4x3) {
          index_1 ("0.1, 0.5, 1.5, 3");
          index_2 ("0.02, 0.06, 0.1");
          values ( \
            "0.4, 0.44, 0.48", \
            "0.5, 0.54, 0.58", \
            "0.8, 0.84, 0.88", \
            "1.2, 1.24, 1.28" \
          );
        }
        fall_transition (delay_4x3) {
          index_1 ("0.1, 0.5, 1.5, 3");
          index_2 ("0.02, 0.06, 0.1");
          values ( \
            "0.12, 0.14, 0.16", \
            "0.12, 0.14, 0.16", \
            "0.121, 0.141, 0.161", \
            "0.13, 0.15, 0.17" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pin (c2p) {
      direction : input;
      capacitance : 0.004;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.004;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.14;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "1.4, 1.7, 2.5", \
            "1.42, 1.72, 2.52", \
            "1.5, 1.8, 2.6" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.45, 0.9, 2.2", \
            "0.45, 0.9, 2.2", \
            "0.46, 0.91, 2.21" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "1.2, 1.45, 2.2", \
            "1.23, 1.48, 2.23", \
            "1.4, 1.65, 2.4" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.55, 0.85, 2", \
            "0.56, 0.86, 2.01", \
            "0.55, 0.85, 2" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "1.5, 1.8, 2.4", \
            "1.52, 1.82, 2.42", \
            "1.6, 1.9, 2.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.47, 0.8, 1.6", \
            "0.47, 0.8, 1.6", \
            "0.47, 0.8, 1.6" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "1.3, 1.5, 2.1", \
            "1.33, 1.53, 2.13", \
            "1.45, 1.65, 2.25" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.5, 0.7, 1.5", \
            "0.5, 0.7, 1.5", \
            "0.5, 0.7, 1.5" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.3, 0.3, 0.31", \
            "0.35, 0.35, 0.36", \
            "0.55, 0.55, 0.56" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.2, 0.2, 0.2", \
            "0.22, 0.22, 0.22", \
            "0.3, 0.3, 0.3" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.4, 0.4, 0.41", \
            "0.45, 0.45, 0.46", \
            "0.65, 0.65, 0.66" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("1, 3, 9");
          values ( \
            "0.25, 0.25, 0.25", \
            "0.27, 0.27, 0.27", \
            "0.35, 0.35, 0.35" \
          );
        }
      }
    }
  }
}
