  /* cells drawn by hand */

  cell ("osm_pufsw_2") { /* first */
    area : 32.6592;
    pin (A) { direction : "input"; }
  } /* end of osm_pufsw_2 */
