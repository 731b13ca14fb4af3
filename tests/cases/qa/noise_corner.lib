/* Test library for the noise rows at a corner whose low floor lies above typ's first unseen width; every number is made up. */
library (qa_noise_corner) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  noise_lut_template (noise_low_3x3) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 2, 20");
    index_2 ("0.024, 0.12, 0.24");
  }
  noise_lut_template (noise_high_3x3) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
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
        noise_immunity_low (noise_low_3x3) {
          index_1 ("0.2, 2, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ( \
            "2.4, 2.7, 3.0", \
            "1.2, 1.25, 1.3", \
            "0.8, 0.83, 0.87" \
          );
        }
        noise_immunity_high (noise_high_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("0.024, 0.12, 0.24");
          values ( \
            "3.25, 3.27, 3.29", \
            "3.1, 3.13, 3.16", \
            "2.98, 3.0, 3.03" \
          );
        }
      }
    }
  }
}
