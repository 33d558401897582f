// One stage module per cell kind, written as its Boolean function, and per kind a chain of N
// stages from `in` to `out` (node n[N]), the side inputs as ports at the chain's non-controlling
// ties (cells.toml), one more stage on n[N] as the last load, and with FO = 3 two more stage
// inputs on every chain node. Yosys keeps each stage and maps it straight onto its cell.

(* keep_hierarchy *)
module stage_inv_8 (input a, output y);
  assign y = ~a;
endmodule

(* keep_hierarchy *)
module stage_nand3_2 (input a, input b, input c, output y);
  assign y = ~(a & b & c);
endmodule

(* keep_hierarchy *)
module stage_o22ai_1 (input a1, input a2, input b1, input b2, output y);
  assign y = ~((a1 | a2) & (b1 | b2));
endmodule

(* keep_hierarchy *)
module stage_mux2i_1 (input a0, input a1, input s, output y);
  assign y = s ? ~a1 : ~a0;
endmodule

(* keep_hierarchy *)
module stage_xor2_1 (input a, input b, output x);
  assign x = a ^ b;
endmodule

(* keep_hierarchy *)
module stage_einvp_2 (input a, input te, output z);
  assign z = te ? ~a : 1'bz;
endmodule

module chain_inv_8 #(parameter N = 11, parameter FO = 1) (input in, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_inv_8 st (.a(n[k-1]), .y(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_inv_8 fo (.a(n[k]), .y(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule

module chain_nand3_2 #(parameter N = 11, parameter FO = 1) (input in, input b, input c, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_nand3_2 st (.a(n[k-1]), .b(b), .c(c), .y(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_nand3_2 fo (.a(n[k]), .b(b), .c(c), .y(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule

module chain_o22ai_1 #(parameter N = 11, parameter FO = 1) (input in, input a2, input b1, input b2, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_o22ai_1 st (.a1(n[k-1]), .a2(a2), .b1(b1), .b2(b2), .y(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_o22ai_1 fo (.a1(n[k]), .a2(a2), .b1(b1), .b2(b2), .y(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule

module chain_mux2i_1 #(parameter N = 11, parameter FO = 1) (input in, input a1, input s, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_mux2i_1 st (.a0(n[k-1]), .a1(a1), .s(s), .y(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_mux2i_1 fo (.a0(n[k]), .a1(a1), .s(s), .y(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule

module chain_xor2_1 #(parameter N = 11, parameter FO = 1) (input in, input b, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_xor2_1 st (.a(n[k-1]), .b(b), .x(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_xor2_1 fo (.a(n[k]), .b(b), .x(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule

module chain_einvp_2 #(parameter N = 11, parameter FO = 1) (input in, input te, output out);
  (* keep *) wire [N+1:0] n;
  assign n[0] = in;
  genvar k, j;
  generate
    for (k = 1; k <= N + 1; k = k + 1) begin : s
      stage_einvp_2 st (.a(n[k-1]), .te(te), .z(n[k]));
      if (k <= N)
        for (j = 1; j < FO; j = j + 1) begin : f
          (* keep *) wire o;
          stage_einvp_2 fo (.a(n[k]), .te(te), .z(o));
        end
    end
  endgenerate
  assign out = n[N];
endmodule
