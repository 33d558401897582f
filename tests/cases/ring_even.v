// written for tests/test_rings.py: four inv_8 stages and the chain's last load, as yosys maps a
// chain; closed, an even count latches and never oscillates
module chain_inv_8(in, out);
  input in;
  output out;
  wire [5:0] n;
  sky130_fd_sc_hd__inv_8 \s[1].st  (.A(in), .Y(n[1]));
  sky130_fd_sc_hd__inv_8 \s[2].st  (.A(n[1]), .Y(n[2]));
  sky130_fd_sc_hd__inv_8 \s[3].st  (.A(n[2]), .Y(n[3]));
  sky130_fd_sc_hd__inv_8 \s[4].st  (.A(n[3]), .Y(out));
  sky130_fd_sc_hd__inv_8 \s[5].st  (.A(out), .Y(n[5]));
  assign { n[4], n[0] } = { out, in };
endmodule
