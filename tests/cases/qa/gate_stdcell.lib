/* Test library for the core gate row, shaped as the kit's sg13g2_stdcell Liberty; every number is made up. */
library (qa_gate_stdcell) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (gate_buf) {
    pin (A) {
      direction : "input";
      capacitance : 2.25;
      rise_capacitance : 2.3;
      fall_capacitance : 4.1;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (gate_plain) {
    pin (A) {
      direction : "input";
      capacitance : 1.7;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (gate_nand) {
    pin (A) {
      direction : "input";
      capacitance : 2.0;
    }
    pin (B) {
      direction : "input";
      capacitance : 2.0;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell (gate_bare) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (gate_garbled) {
    pin (A) {
      direction : "input";
      rise_capacitance : "2.x";
      fall_capacitance : 2.0;
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
}
