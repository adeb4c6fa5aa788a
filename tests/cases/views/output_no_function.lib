library (case_no_function) {
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (case_bad) {
    area : 1.8144;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
    }
  }
}
