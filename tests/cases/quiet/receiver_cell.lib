/* A receiver cell group as liberty/ holds them, in the kit header's units (ns, pF, V) */
cell (sg13g2_IOPadIn) {
  pin (p2c) {
    direction : output;
    timing () {
      related_pin : "pad";
      timing_sense : positive_unate;
      timing_type : combinational;
      noise_immunity_low (noise_template_3x2) {
        index_1 ("0.1, 1, 20");
        index_2 ("0.024, 0.24");
        values ( \
          "2.5, 2.9", \
          "1.0, 1.1", \
          "0.7, 0.75" \
        );
      }
      noise_immunity_high (noise_template_3x2) {
        index_1 ("4, 10, 20");
        index_2 ("0.024, 0.24");
        values ( \
          "3.2, 3.25", \
          "3.1, 3.15", \
          "3.0, 3.05" \
        );
      }
    }
  }
}
