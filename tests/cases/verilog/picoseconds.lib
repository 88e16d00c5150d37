/* Liberty case in picoseconds and femtofarads for the Verilog view generator. */
library (picoseconds) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 80, 250");
    index_2 ("1, 6, 20");
  }
  cell (OFFGRID) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("100, 110, 120", "200, 210, 220", "300, 310, 320");
        }
        cell_fall (delay_3x3) {
          values ("150, 160, 170", "250, 260, 270", "350, 360, 370");
        }
      }
    }
  }
}
