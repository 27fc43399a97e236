  /* osm_arb_2: python -m osmira.char osm_arb_2 --corner typ,slow */
  cell (osm_arb_2) {
    area : 29.03;
    cell_leakage_power : 415.2;
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1;
    }
    latch (IQ,IQN) {
      clear : "!A";
      data_in : "A";
      enable : "!B";
    }
  }
