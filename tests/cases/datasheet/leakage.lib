library (leakage) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  cell (LEAST_FIRST) {
    leakage_power () {
      when : "!A";
      value : 0.01;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.02;
    }
    leakage_power () {
      when : "A&B";
      value : 0.03;
    }
  }
  cell (LEAST_LAST) {
    leakage_power () {
      when : "A&B";
      value : 0.03;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.02;
    }
    leakage_power () {
      when : "!A";
      value : 0.01;
    }
  }
  cell (TWO_SUPPLIES) {
    leakage_power () {
      when : "A";
      value : 0.005;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.007;
      related_pg_pin : VDDH;
    }
    leakage_power () {
      when : "!A";
      value : 0.010;
      related_pg_pin : VDD;
    }
  }
  cell (NO_VALUE) {
    leakage_power () {
      when : "A";
    }
  }
}
