// One sky130_fd_sc_hd__mux2i_1 between ports, for sta/case.tcl (tests/test_sta.py).
module top (A0, A1, S, Y);
  input A0, A1, S;
  output Y;
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(A0), .A1(A1), .S(S), .Y(Y));
endmodule
