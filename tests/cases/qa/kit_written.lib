/* A written library for the kit-median tests: errors +10%, -20%, +30% and -5% against kit_small.lib; the 5 ns row lies outside the kit's range */
library (kit_written) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 40");
  }
  cell (sg13g2_IOPadIn) {
    pin (pad) {
      direction : input;
      capacitance : 0.1;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
      cell_rise (delay_template_3x3) {
        index_1 ("1.5, 3, 5");
        index_2 ("15, 25");
        values ("3.3, 3.1", \
"8.45, 8.075", \
"99, 99");
      }
      rise_transition (delay_template_3x3) {
        index_1 ("1.5, 3, 5");
        index_2 ("15, 25");
        values ("3.3, 3.1", \
"8.45, 8.075", \
"99, 99");
      }
      cell_fall (delay_template_3x3) {
        index_1 ("1.5, 3, 5");
        index_2 ("15, 25");
        values ("3.3, 3.1", \
"8.45, 8.075", \
"99, 99");
      }
      fall_transition (delay_template_3x3) {
        index_1 ("1.5, 3, 5");
        index_2 ("15, 25");
        values ("3.3, 3.1", \
"8.45, 8.075", \
"99, 99");
      }
      }
    }
  }
}
