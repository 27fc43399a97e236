  /* osm_pufsw_2: python -m osmira.char osm_pufsw_2 --corner typ,slow */
  cell (osm_pufsw_2) {
    area : 32.6592;
    cell_leakage_power : 329.669;
    pin (Y_A) {
      direction : "output";
      function : "(A&C_N)|(B&C)";
      max_capacitance : 0.1;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00121;
    }
  }
