// One register-to-register path on one clock: a launch flop, N stages of rtl/chain.v's stage_inv_8,
// and a capture flop whose D is the last stage's only load. The scan and reset pins come from
// top-level inputs, which the timing run ties by case analysis. Read with rtl/chain.v.

(* keep_hierarchy *)
module stage_sdfrtp_1 (input clk, input d, input reset_b, input scd, input sce, output reg q);
  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      q <= 1'b0;
    else
      q <= sce ? scd : d;
endmodule

module top #(parameter N = 11) (input clk, input d, input reset_b, input scd, input sce, output q);
  (* keep *) wire [N:0] n;
  genvar k;

  stage_sdfrtp_1 launch (.clk(clk), .d(d), .reset_b(reset_b), .scd(scd), .sce(sce), .q(n[0]));

  generate
    for (k = 1; k <= N; k = k + 1) begin : s
      stage_inv_8 st (.a(n[k-1]), .y(n[k]));
    end
  endgenerate

  stage_sdfrtp_1 capture (.clk(clk), .d(n[N]), .reset_b(reset_b), .scd(scd), .sce(sce), .q(q));
endmodule
