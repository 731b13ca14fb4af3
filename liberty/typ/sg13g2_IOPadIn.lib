cell (sg13g2_IOPadIn) {
  /* pad capacitance is that of the plain CDL netlist; the kit's figure seems to hold layout parasitics */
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
  pin (pad) {
    direction : input;
    is_pad : true;
    input_voltage : pad;
    related_power_pin : iovdd;
    related_ground_pin : iovss;
    max_transition : 3.5;
    capacitance : 0.111474;
    rise_capacitance : 0.111476;
    fall_capacitance : 0.111472;
  }
  pin (p2c) {
    direction : output;
    function : "pad";
    output_voltage : core;
    related_power_pin : vdd;
    related_ground_pin : vss;
    max_capacitance : 0.24;
    timing () {
      related_pin : "pad";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_7x6_16) {
        index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
        index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
        values ( \
          "0.0738893, 0.0927276, 0.12639, 0.15893, 0.191217, 0.223414", \
          "0.0615357, 0.0804162, 0.115545, 0.149772, 0.18302, 0.215366", \
          "0.0433931, 0.0623678, 0.0972354, 0.131094, 0.164618, 0.197967", \
          "0.0218013, 0.0409981, 0.0758092, 0.109479, 0.142801, 0.175966", \
          "-0.0021187, 0.0173113, 0.0521551, 0.0857256, 0.118933, 0.151971", \
          "-0.0686702, -0.0485548, -0.0134563, 0.0199784, 0.0530145, 0.0858563", \
          "-0.141566, -0.120728, -0.0852488, -0.0518304, -0.0189024, 0.0138497", \
          "-0.298924, -0.276572, -0.240142, -0.206615, -0.173794, -0.141189", \
          "-0.466188, -0.442299, -0.404745, -0.370986, -0.338199, -0.305692", \
          "-0.788825, -0.762213, -0.722272, -0.687855, -0.654991, -0.62259" \
        );
      }
      rise_transition (delay_template_7x6_16) {
        index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
        index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
        values ( \
          "0.0568064, 0.089625, 0.15642, 0.224054, 0.292028, 0.3603", \
          "0.0594684, 0.0930869, 0.161118, 0.228718, 0.296715, 0.364946", \
          "0.0619101, 0.0946584, 0.162479, 0.231228, 0.299211, 0.367452", \
          "0.0645384, 0.096728, 0.163428, 0.231756, 0.300755, 0.369053", \
          "0.067174, 0.0986995, 0.164668, 0.232372, 0.300865, 0.3699", \
          "0.0735116, 0.104019, 0.16811, 0.234625, 0.3023, 0.370587", \
          "0.0796251, 0.109218, 0.171884, 0.237379, 0.304311, 0.372029", \
          "0.0914774, 0.119856, 0.179832, 0.243413, 0.308985, 0.375698", \
          "0.102527, 0.130169, 0.187957, 0.24984, 0.314135, 0.37989", \
          "0.121224, 0.148627, 0.203291, 0.262334, 0.324465, 0.388497" \
        );
      }
      cell_fall (delay_template_7x6_16) {
        index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
        index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
        values ( \
          "0.430552, 0.457698, 0.498026, 0.53104, 0.560849, 0.588952", \
          "0.477482, 0.504584, 0.544887, 0.577881, 0.607667, 0.635752", \
          "0.534995, 0.562098, 0.60238, 0.635353, 0.665133, 0.693212", \
          "0.595956, 0.623047, 0.663313, 0.69628, 0.726053, 0.754129", \
          "0.658505, 0.685581, 0.72584, 0.758802, 0.78857, 0.816643", \
          "0.817974, 0.845052, 0.885286, 0.918229, 0.947988, 0.976056", \
          "0.979419, 1.00648, 1.0467, 1.07964, 1.10939, 1.13745", \
          "1.30453, 1.33158, 1.37177, 1.40468, 1.43441, 1.46247", \
          "1.63082, 1.65783, 1.69797, 1.73086, 1.76059, 1.78864", \
          "2.22779, 2.25495, 2.29521, 2.32813, 2.35785, 2.38589" \
        );
      }
      fall_transition (delay_template_7x6_16) {
        index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
        index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
        values ( \
          "0.123294, 0.147257, 0.189742, 0.231495, 0.273943, 0.317186", \
          "0.123115, 0.147138, 0.18968, 0.231448, 0.273875, 0.317139", \
          "0.123064, 0.147003, 0.189584, 0.231343, 0.273805, 0.317098", \
          "0.122955, 0.146945, 0.189481, 0.231313, 0.273796, 0.317064", \
          "0.122917, 0.146917, 0.189534, 0.231307, 0.273746, 0.317066", \
          "0.122865, 0.146846, 0.18945, 0.231269, 0.273768, 0.317049", \
          "0.122867, 0.146803, 0.189514, 0.231291, 0.273772, 0.317097", \
          "0.122893, 0.146871, 0.189639, 0.231422, 0.273889, 0.317202", \
          "0.12315, 0.14728, 0.18995, 0.23175, 0.27419, 0.31741", \
          "0.13254, 0.15504, 0.19542, 0.23585, 0.2774, 0.31999" \
        );
      }
    }
  }
}
