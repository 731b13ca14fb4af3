cell (sg13g2_IOPadOut30mA) {
  pad_cell : true;
  area : 14400;
  dont_touch : true;
  dont_use : true;
  pg_pin (iovdd) {
    pg_type : primary_power;
    voltage_name : "iovdd";
  }
  pg_pin (iovss) {
    pg_type : primary_ground;
    voltage_name : "iovss";
  }
  pg_pin (vdd) {
    pg_type : primary_power;
    voltage_name : "vdd";
  }
  pg_pin (vss) {
    pg_type : primary_ground;
    voltage_name : "vss";
  }
  pin (c2p) {
    direction : input;
    input_voltage : core;
    related_power_pin : vdd;
    related_ground_pin : vss;
    max_transition : 2.5;
    capacitance : 0.0403524;
    rise_capacitance : 0.0403575;
    fall_capacitance : 0.0403473;
  }
  pin (pad) {
    direction : output;
    is_pad : true;
    function : "c2p";
    output_voltage : pad;
    related_power_pin : iovdd;
    related_ground_pin : iovss;
    max_capacitance : 30;
    timing () {
      related_pin : "c2p";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("2, 6, 14, 18, 24, 30");
        values ( \
          "1.64739, 2.03433, 2.58047, 2.82513, 3.18111, 3.5312", \
          "1.67738, 2.0643, 2.61044, 2.8551, 3.21108, 3.56117", \
          "1.70991, 2.09685, 2.64298, 2.88764, 3.24363, 3.59371", \
          "1.78629, 2.17323, 2.71937, 2.96403, 3.32001, 3.6701", \
          "1.94134, 2.32828, 2.87441, 3.11908, 3.47506, 3.82514", \
          "2.25072, 2.63767, 3.1838, 3.42846, 3.78445, 4.13453", \
          "2.84793, 3.23486, 3.781, 4.02566, 4.38164, 4.73172" \
        );
      }
      rise_transition (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("2, 6, 14, 18, 24, 30");
        values ( \
          "0.628183, 1.11706, 2.00091, 2.44857, 3.12929, 3.81845", \
          "0.628152, 1.11695, 2.00083, 2.44858, 3.1293, 3.81844", \
          "0.628211, 1.11708, 2.00094, 2.44855, 3.12928, 3.81839", \
          "0.62821, 1.11708, 2.00092, 2.44857, 3.12928, 3.81842", \
          "0.628229, 1.11709, 2.00093, 2.44855, 3.12927, 3.81842", \
          "0.628225, 1.11709, 2.00094, 2.44855, 3.12928, 3.81839", \
          "0.628257, 1.11706, 2.00093, 2.44856, 3.12929, 3.81837" \
        );
      }
      cell_fall (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("2, 6, 14, 18, 24, 30");
        values ( \
          "1.43608, 1.71206, 2.16789, 2.37759, 2.68784, 3.00182", \
          "1.45332, 1.72927, 2.18509, 2.39479, 2.70503, 3.01899", \
          "1.46275, 1.73874, 2.19456, 2.40425, 2.71449, 3.02844", \
          "1.47748, 1.75343, 2.20925, 2.41894, 2.72917, 3.04311", \
          "1.49586, 1.77185, 2.22767, 2.43735, 2.74756, 3.06149", \
          "1.52342, 1.79941, 2.25523, 2.4649, 2.77508, 3.08899", \
          "1.58536, 1.86132, 2.31716, 2.52683, 2.837, 3.1509" \
        );
      }
      fall_transition (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("2, 6, 14, 18, 24, 30");
        values ( \
          "0.97893, 1.27033, 1.96072, 2.34668, 2.94852, 3.56618", \
          "0.97946, 1.27059, 1.96093, 2.34685, 2.94866, 3.56631", \
          "0.97957, 1.27075, 1.96105, 2.34693, 2.94876, 3.56639", \
          "0.97995, 1.27099, 1.96122, 2.3471, 2.94888, 3.5665", \
          "0.9802, 1.27124, 1.96142, 2.34725, 2.94903, 3.56663", \
          "0.98086, 1.27177, 1.96181, 2.34759, 2.94932, 3.56688", \
          "0.98109, 1.27194, 1.96188, 2.34779, 2.94941, 3.56695" \
        );
      }
    }
  }
}
