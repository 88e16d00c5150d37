/* The load-first table of tables.lib in picoseconds and femtofarads. */
library (picoseconds) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 6, 20");
    index_2 ("20, 80, 250");
  }
  cell (LOADFIRST) {
    cell_rise (load_first) {
      values ("1, 4, 7", "2, 5, 8", "3, 6, 9");
    }
  }
}
