/* Test library for the noise rows of the qa; every number is made up. */
library (qa_noise) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.024, 0.24");
  }
  noise_lut_template (noise_low_3x3) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1, 20");
    index_2 ("0.024, 0.12, 0.24");
  }
  noise_lut_template (noise_high_3x3) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 10, 20");
    index_2 ("0.024, 0.12, 0.24");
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
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.024, 0.24");
          values ("0.05, 0.07", "-0.01, 0.01");
        }
        noise_immunity_low (noise_low_3x3) {
          index_1 ("0.1, 1, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ( \
            "2.1, 2.5, 2.8", \
            "1.05, 1.08, 1.1", \
            "0.72, 0.73, 0.75" \
          );
        }
        noise_immunity_high (noise_high_3x3) {
          index_1 ("4, 10, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ( \
            "3.27, 3.28, 3.29", \
            "3.1, 3.12, 3.14", \
            "3.01, 3.015, 3.03" \
          );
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
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.024, 0.24");
          values ("0.06, 0.08", "0, 0.02");
        }
        noise_immunity_low (noise_low_3x3) {
          index_1 ("0.1, 1, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ("2.2, 2.6, 2.9", "1.06, 1.09, 1.12", "0.73, 0.74, 0.76");
        }
        noise_immunity_high (noise_high_3x3) {
          index_1 ("4, 10, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ("3.26, 3.27, 3.28", "3.09, 3.11, 3.13", "3.0, 3.01, 3.02");
        }
      }
    }
  }
}
