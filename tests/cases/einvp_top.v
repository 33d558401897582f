// einvp_2 driving one inv_8: the net n1 holds the three-state driver's own pin and the load's
module top (a, te, y);
  input a, te;
  output y;
  wire n1;
  sky130_fd_sc_hd__einvp_2 u1 (.A(a), .TE(te), .Z(n1));
  sky130_fd_sc_hd__inv_8 u2 (.A(n1), .Y(y));
endmodule
