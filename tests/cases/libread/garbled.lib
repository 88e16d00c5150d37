/* A library cut off inside its first template. */
library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25"
