cell (sg13g2_IOPadOut4mA) {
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
    capacitance : 0.0403525;
    rise_capacitance : 0.0403576;
    fall_capacitance : 0.0403474;
  }
  pin (pad) {
    direction : output;
    is_pad : true;
    function : "c2p";
    output_voltage : pad;
    related_power_pin : iovdd;
    related_ground_pin : iovss;
    max_capacitance : 10;
    timing () {
      related_pin : "c2p";
      timing_sense : positive_unate;
      timing_type : combinational;
      cell_rise (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("1, 2, 3, 4, 7, 10");
        values ( \
          "1.31369, 1.75001, 2.18255, 2.61403, 3.90665, 5.19844", \
          "1.34359, 1.7799, 2.21243, 2.64393, 3.93655, 5.22834", \
          "1.37609, 1.81243, 2.24497, 2.67645, 3.96907, 5.26086", \
          "1.45246, 1.88878, 2.32132, 2.7528, 4.04543, 5.33722", \
          "1.60746, 2.04379, 2.47633, 2.90781, 4.20044, 5.49222", \
          "1.91679, 2.35313, 2.78567, 3.21715, 4.50977, 5.80156", \
          "2.51391, 2.95024, 3.38279, 3.81427, 5.10689, 6.39868" \
        );
      }
      rise_transition (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("1, 2, 3, 4, 7, 10");
        values ( \
          "1.03211, 1.91691, 2.80793, 3.70035, 6.37957, 9.05962", \
          "1.03215, 1.91689, 2.80789, 3.70035, 6.37959, 9.05967", \
          "1.03209, 1.91691, 2.80793, 3.70037, 6.37956, 9.05963", \
          "1.03208, 1.91692, 2.80792, 3.70035, 6.37958, 9.05966", \
          "1.03206, 1.91692, 2.80792, 3.70036, 6.37958, 9.05964", \
          "1.03208, 1.91691, 2.80793, 3.70036, 6.37957, 9.05966", \
          "1.03209, 1.91689, 2.80795, 3.7004, 6.37961, 9.05968" \
        );
      }
      cell_fall (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("1, 2, 3, 4, 7, 10");
        values ( \
          "1.14176, 1.56641, 1.99137, 2.41656, 3.69276, 4.96883", \
          "1.15871, 1.58336, 2.00831, 2.43349, 3.7097, 4.98578", \
          "1.16802, 1.59266, 2.01761, 2.44279, 3.71899, 4.99509", \
          "1.18247, 1.60712, 2.03206, 2.45723, 3.73343, 5.00955", \
          "1.20062, 1.62525, 2.05019, 2.47537, 3.75156, 5.02772", \
          "1.22752, 1.65211, 2.07703, 2.50219, 3.77837, 5.05459", \
          "1.28914, 1.71374, 2.13866, 2.56382, 3.83998, 5.11631" \
        );
      }
      fall_transition (delay_template_7x6_16) {
        index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
        index_2 ("1, 2, 3, 4, 7, 10");
        values ( \
          "0.94084, 1.75736, 2.58226, 3.40826, 5.8872, 8.36658", \
          "0.94092, 1.75727, 2.58229, 3.40824, 5.88719, 8.36659", \
          "0.9407, 1.75736, 2.58228, 3.40824, 5.8872, 8.36658", \
          "0.94094, 1.75728, 2.58228, 3.40825, 5.88719, 8.3666", \
          "0.94077, 1.75735, 2.58229, 3.40823, 5.8872, 8.36659", \
          "0.94087, 1.75736, 2.58228, 3.40823, 5.8872, 8.3666", \
          "0.94104, 1.75736, 2.58224, 3.40826, 5.88719, 8.36659" \
        );
      }
    }
  }
}
