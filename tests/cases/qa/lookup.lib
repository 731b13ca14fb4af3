/* Test library for the OpenSTA lookup case of the core gate row; every number is made up, and the table
   corners all differ. */
library (qa_lookup) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (stretch) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { index_1 ("1, 2, 4"); index_2 ("0.01, 0.02, 0.04"); values ("1, 2, 3", "4, 5, 7", "6, 11, 13"); }
        rise_transition (delay_3x3) { index_1 ("1, 2, 4"); index_2 ("0.01, 0.02, 0.04"); values ("1, 2, 3", "4, 5, 7", "6, 11, 13"); }
        cell_fall (delay_3x3) { index_1 ("1, 2, 4"); index_2 ("0.01, 0.02, 0.04"); values ("1, 2, 3", "4, 5, 7", "6, 11, 13"); }
        fall_transition (delay_3x3) { index_1 ("1, 2, 4"); index_2 ("0.01, 0.02, 0.04"); values ("1, 2, 3", "4, 5, 7", "6, 11, 13"); }
      }
    }
  }
}
