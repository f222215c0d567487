// ===========================================================================
// sliding_count.sv                 Ones among the last samples
// ===========================================================================

module sliding_count #(
    parameter int LENGTH = 32,
    parameter int WIDTH  = $clog2(LENGTH + 1)
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             enable,
    input  logic             sample,
    output logic [WIDTH-1:0] count,
    output logic             full
);

  logic [LENGTH-1:0] history;
  logic [WIDTH-1:0]  filled;

  assign full = (filled == WIDTH'(LENGTH));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      count   <= '0;
      filled  <= '0;
    end else if (clear) begin
      history <= '0;
      count   <= '0;
      filled  <= '0;
    end else if (enable) begin
      history <= {history[LENGTH-2:0], sample};
      count   <= count + WIDTH'(sample) - WIDTH'(history[LENGTH-1]);
      if (!full) filled <= filled + 1'b1;
    end
  end

endmodule
