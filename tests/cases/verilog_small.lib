/* Small Liberty for tests/test_verilog.py, written for the test */
library (verilog_small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (small_inv) {
    area : 1.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", "0.021, 0.022, 0.023, 0.024, 0.025", "0.031, 0.032, 0.033, 0.034, 0.035");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.041, 0.042, 0.043, 0.044, 0.045", "0.051, 0.052, 0.053, 0.054, 0.055", "0.061, 0.062, 0.063, 0.064, 0.065");
        }
      }
    }
  }
  cell (small_flop) {
    area : 2.0;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "!D_N"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input; clock : true; capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_1) { index_1 ("0.02"); values ("0.101"); }
        fall_constraint (width_1) { index_1 ("0.02"); values ("0.102"); }
      }
    }
    pin (D_N) {
      direction : input; capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.09, 0.03", "0.02, 0.01"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.01, 0.02", "0.03, 0.04"); }
        fall_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.005, 0.006", "0.007, 0.008"); }
      }
    }
    pin (RESET_B) {
      direction : input; capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.11, 0.12", "0.13, 0.14"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_2x2) { index_1 ("0.02, 0.4"); index_2 ("0.02, 0.4"); values ("0.01, 0.01", "0.01, 0.02"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (width_1) { index_1 ("0.02"); values ("0.2"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.1, 0.2, 0.3, 0.4, 0.5", "0.11, 0.21, 0.31, 0.41, 0.51", "0.12, 0.22, 0.32, 0.42, 0.52");
        }
        cell_fall (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.6, 0.7, 0.8, 0.9, 1.0", "0.61, 0.71, 0.81, 0.91, 1.01", "0.62, 0.72, 0.82, 0.92, 1.02");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x5) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.004, 0.01, 0.025, 0.06");
          values ("0.3, 0.31, 0.32, 0.33, 0.34", "0.35, 0.36, 0.37, 0.38, 0.39", "0.4, 0.41, 0.42, 0.43, 0.44");
        }
      }
    }
  }
}
