// written for tests/test_rings.py: five inv_8 stages and the chain's last load, as yosys maps a
// chain; closed, an odd count oscillates
module chain_inv_8(in, out);
  input in;
  output out;
  wire [6:0] n;
  sky130_fd_sc_hd__inv_8 \s[1].st  (.A(in), .Y(n[1]));
  sky130_fd_sc_hd__inv_8 \s[2].st  (.A(n[1]), .Y(n[2]));
  sky130_fd_sc_hd__inv_8 \s[3].st  (.A(n[2]), .Y(n[3]));
  sky130_fd_sc_hd__inv_8 \s[4].st  (.A(n[3]), .Y(n[4]));
  sky130_fd_sc_hd__inv_8 \s[5].st  (.A(n[4]), .Y(out));
  sky130_fd_sc_hd__inv_8 \s[6].st  (.A(out), .Y(n[6]));
  assign { n[5], n[0] } = { out, in };
endmodule
