/* A kit-like library written for the kit-median tests: one arc, four equal tables whose corners all differ */
library (kit_small) {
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
        index_1 ("1, 2, 4");
        index_2 ("10, 20, 40");
        values ("1, 2, 3", \
"4, 5, 7", \
"6, 11, 13");
      }
      rise_transition (delay_template_3x3) {
        index_1 ("1, 2, 4");
        index_2 ("10, 20, 40");
        values ("1, 2, 3", \
"4, 5, 7", \
"6, 11, 13");
      }
      cell_fall (delay_template_3x3) {
        index_1 ("1, 2, 4");
        index_2 ("10, 20, 40");
        values ("1, 2, 3", \
"4, 5, 7", \
"6, 11, 13");
      }
      fall_transition (delay_template_3x3) {
        index_1 ("1, 2, 4");
        index_2 ("10, 20, 40");
        values ("1, 2, 3", \
"4, 5, 7", \
"6, 11, 13");
      }
      }
    }
  }
}
