// one switch stage on its own, for the via-stack clearance tests
module one_stage (a, b, c, c_n, y_a, y_b);
  input a, b, c, c_n;
  output y_a, y_b;
  osm_pufsw_2 stage (.A(a), .B(b), .C(c), .C_N(c_n), .Y_A(y_a), .Y_B(y_b));
endmodule
