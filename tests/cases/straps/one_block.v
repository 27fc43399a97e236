// a made-up block beside one switch stage, for the slice placement tests
module one_block (a, b, c, c_n, y_a, y_b);
  input a, b, c, c_n;
  output y_a, y_b;
  test_block block (.A(a));
  osm_pufsw_2 stage (.A(a), .B(b), .C(c), .C_N(c_n), .Y_A(y_a), .Y_B(y_b));
endmodule
