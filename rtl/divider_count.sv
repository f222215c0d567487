// ===========================================================================
// divider_count.sv                 Divider periods seen from the reference
// ===========================================================================

module divider_count (
    input  logic       clk_div,
    input  logic       div_rst_n,
    input  logic       clk_ref,
    input  logic       ref_rst_n,
    output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] gray;
  logic [7:0] gray_seen;
  logic [7:0] decoded;

  // -------------------------------------------------------------------------
  // Gray counter on clk_div
  // -------------------------------------------------------------------------

  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 8'd1;
      gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
    end
  end

  // -------------------------------------------------------------------------
  // Window edges on the falling edge of clk_ref
  // -------------------------------------------------------------------------

  // In lock the divider edge lies within the dead zone of the rising
  // reference edge, 2 ns from the falling one, so the sample is exact and a
  // locked loop counts without error.
  sync2 #(.WIDTH(8), .FALLING(1'b1)) u_gray (
      .clk  (clk_ref),
      .rst_n(ref_rst_n),
      .d    (gray),
      .q    (gray_seen)
  );

  always_comb begin
    for (int i = 0; i < 8; i++) decoded[i] = ^(gray_seen >> i);
  end

  // half-period path from the falling-edge stage into the rising-edge domain
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) count <= '0;
    else            count <= decoded;
  end

endmodule
