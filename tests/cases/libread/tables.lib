/* Liberty cases for the shared reader, with values that differ along every axis. */
library (tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.001, 0.006, 0.02");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.006, 0.02");
    index_2 ("0.02, 0.08, 0.25");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.001, 0.006, 0.02");
  }
  lu_table_template (related_slew) {
    variable_1 : input_net_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.02, 0.08, 0.25");
  }
  cell (SLEWFIRST) {
    cell_rise (slew_first) {
      values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
  }
  cell (LOADFIRST) {
    cell_rise (load_first) {
      values ("1, 4, 7", "2, 5, 8", "3, 6, 9");
    }
  }
  cell (OWNINDEX) {
    cell_rise (slew_first) {
      index_1 ("0.01, 0.1");
      index_2 ("0.002, 0.01");
      values ("1, 2", "3, 5");
    }
    rise_power (energy) {
      values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
  }
  cell (NOTEMPLATE) {
    cell_rise (delay_9x9) {
      values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
  }
  cell (OTHERAXIS) {
    cell_rise (related_slew) {
      values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
  }
  cell (SHORTROW) {
    cell_rise (slew_first) {
      values ("1, 2, 3", "4, 5", "7, 8, 9");
    }
  }
  cell (FEWROWS) {
    cell_rise (load_first) {
      values ("1, 4, 7", "2, 5, 8");
    }
  }
  cell (FALLING) {
    cell_rise (slew_first) {
      index_1 ("0.02, 0.25, 0.08");
      values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
    }
  }
  cell (TWICE) {
    area : 1;
  }
  cell (TWICE) {
    area : 2;
  }
}
