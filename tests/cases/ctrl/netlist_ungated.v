module lsa10_ctrl(clk, rst_n, en_req, en);
  input clk;
  input rst_n;
  input en_req;
  output en;
  wire en_meta;
  wire en_sync;
  wire \clock_gate.gated_clk ;
  wire _000_;
  sg13g2_dfrbpq_1 _101_ (
    .CLK(clk),
    .D(en_req),
    .Q(en_meta),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _102_ (
    .CLK(clk),
    .D(en_meta),
    .Q(en_sync),
    .RESET_B(rst_n)
  );
  sg13g2_lgcp_1 \clock_gate.gate  (
    .CLK(clk),
    .GATE(en_sync),
    .GCLK(\clock_gate.gated_clk )
  );
  sg13g2_inv_1 _103_ (
    .A(en),
    .Y(_000_)
  );
  sg13g2_dfrbpq_1 _104_ (
    .CLK(clk),
    .D(en_sync),
    .Q(en),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _105_ (
    .CLK(clk),
    .D(_000_),
    .Q(),
    .RESET_B(rst_n)
  );
endmodule
