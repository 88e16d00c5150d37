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
        fall_transition (delay_4x3) {
          values ("9.2, 9.2, 9.2", "9.2, 9.2, 9.2", "9.2, 9.2, 9.2", "9.2, 9.2, 9.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_4x3) {
          values ("1.100, 1.110, 1.120", "1.200, 1.210, 1.220", "1.300, 1.310, 1.320", "1.400, 1.410, 1.420");
        }
        cell_fall (delay_4x3) {
          values ("1.150, 1.160, 1.170", "1.250, 1.260, 1.270", "1.350, 1.360, 1.370", "1.450, 1.460, 1.470");
        }
      }
    }
  }
  cell (FLIPPED) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first_3x4) {
          values ("0.100, 0.110, 0.120, 0.130", "0.200, 0.210, 0.220, 0.230", "0.300, 0.310, 0.320, 0.330");
        }
        cell_fall (load_first_3x4) {
          values ("0.500, 0.510, 0.520, 0.530", "0.600, 0.610, 0.620, 0.630", "0.700, 0.710, 0.720, 0.730");
        }
      }
    }
  }
  cell (OFFGRID) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          index_1 ("0.06, 0.16");
          index_2 ("0.002, 0.010");
          values ("1.0, 2.0", "3.0, 5.0");
        }
        cell_fall (delay_4x3) {
          index_1 ("0.06, 0.16");
          index_2 ("0.002, 0.010");
          values ("5.0, 3.0", "2.0, 1.0");
        }
      }
    }
  }
  cell (EDGE) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          index_1 ("0.08, 0.2");
          index_2 ("0.001, 0.006");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_4x3) {
          index_1 ("0.08, 0.2");
          index_2 ("0.001, 0.006");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
  cell (SLOWONLY) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          index_1 ("0.0801, 0.2");
          index_2 ("0.001, 0.02");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_4x3) {
          index_1 ("0.0801, 0.2");
          index_2 ("0.001, 0.02");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
  cell (SMALLLOAD) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.0059");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_4x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.001, 0.0059");
          values ("0.5, 0.6", "0.7, 0.8");
        }
      }
    }
  }
  cell (NOFALL) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          values ("0.100, 0.110, 0.120", "0.200, 0.210, 0.220", "0.300, 0.310, 0.320", "0.400, 0.410, 0.420");
        }
      }
    }
  }
  cell (NORISE) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_4x3) {
          values ("0.150, 0.160, 0.170", "0.250, 0.260, 0.270", "0.350, 0.360, 0.370", "0.450, 0.460, 0.470");
        }
      }
    }
  }
  cell (SHORTROW) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          values ("0.100, 0.110, 0.120", "0.200, 0.210, 0.220", "0.300, 0.310", "0.400, 0.410, 0.420");
        }
        cell_fall (delay_4x3) {
          values ("0.150, 0.160, 0.170", "0.250, 0.260, 0.270", "0.350, 0.360, 0.370", "0.450, 0.460, 0.470");
        }
      }
    }
  }
  cell (FEWROWS) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_4x3) {
          values ("0.100, 0.110, 0.120", "0.200, 0.210, 0.220", "0.300, 0.310, 0.320", "0.400, 0.410, 0.420");
        }
        cell_fall (delay_4x3) {
          values ("0.150, 0.160, 0.170", "0.250, 0.260, 0.270", "0.350, 0.360, 0.370");
        }
      }
    }
  }
}
