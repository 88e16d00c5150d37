/* Liberty cases for the Verilog view generator, with values that differ across every axis. */
library (cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.08, 0.25");
    index_2 ("0.001, 0.006, 0.02");
  }
  lu_table_template (load_first_3x4) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.006, 0.02");
    index_2 ("0.02, 0.05, 0.08, 0.25");
  }
  cell (TAP) {
    area : 9.6768;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (C2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_4x3) {
          values ("0.100, 0.110, 0.120", "0.200, 0.210, 0.220", "0.300, 0.310, 0.320", "0.400, 0.410, 0.420");
        }
        rise_transition (delay_4x3) {
          values ("9.1, 9.1, 9.1", "9.1, 9.1, 9.1", "9.1, 9.1, 9.1", "9.1, 9.1, 9.1");
        }
        cell_fall (delay_4x3) {
          values ("0.150, 0.160, 0.170", "0.250, 0.260, 0.270", "0.350, 0.360, 0.370", "0.450, 0.460, 0.470");
        }
        fall_transition (dela