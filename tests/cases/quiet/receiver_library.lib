/* The same receiver in a library of its own units (ps, fF, mV) */
library (quiet_receiver) {
  time_unit : "1ps";
  voltage_unit : "1mV";
  capacitive_load_unit (1, ff);
  cell (sg13g2_IOPadIn) {
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        noise_immunity_low (noise_template_3x2) {
          index_1 ("100, 1000, 20000");
          index_2 ("24, 240");
          values ( \
            "2500, 2900", \
            "1000, 1100", \
            "700, 750" \
          );
        }
        noise_immunity_high (noise_template_3x2) {
          index_1 ("4000, 10000, 20000");
          index_2 ("24, 240");
          values ( \
            "3200, 3250", \
            "3100, 3150", \
            "3000, 3050" \
          );
        }
      }
    }
  }
}
