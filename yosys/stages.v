// techmap: each stage module of rtl/chain.v onto its cell of library @PREFIX@ (paths.py fills it)
module stage_inv_8 (input a, output y);
  @PREFIX@__inv_8 _TECHMAP_REPLACE_ (.A(a), .Y(y));
endmodule
module stage_nand3_2 (input a, input b, input c, output y);
  @PREFIX@__nand3_2 _TECHMAP_REPLACE_ (.A(a), .B(b), .C(c), .Y(y));
endmodule
module stage_o22ai_1 (input a1, input a2, input b1, input b2, output y);
  @PREFIX@__o22ai_1 _TECHMAP_REPLACE_ (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y));
endmodule
module stage_mux2i_1 (input a0, input a1, input s, output y);
  @PREFIX@__mux2i_1 _TECHMAP_REPLACE_ (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
module stage_xor2_1 (input a, input b, output x);
  @PREFIX@__xor2_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .X(x));
endmodule
module stage_einvp_2 (input a, input te, output z);
  @PREFIX@__einvp_2 _TECHMAP_REPLACE_ (.A(a), .TE(te), .Z(z));
endmodule
