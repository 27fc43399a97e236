  /* a comment between groups, which the merge keeps */

  cell ("osm_pufsw_2") { /* first */
    area : 32.6592;
    pin (A) { direction : "input"; }
  } /* end of osm_pufsw_2 */
