// ===========================================================================
// selftest.sv                      Excursion and frequency error count
// ===========================================================================

module selftest (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               clear,
    input  logic [3:0]         window_log2,
    input  logic [7:0]         excursion_limit,
    input  logic [7:0]         error_limit,
    input  logic               win_hi,
    input  logic               win_lo,
    input  logic [7:0]         count,
    output logic [15:0]        excursions,
    output logic signed [15:0] freq_error,
    output logic               done,
    output logic               pass
);

  logic        running;
  logic        finishing;
  logic [15:0] elapsed;
  logic [15:0] length;
  logic [7:0]  count_last;
  logic [7:0]  step;
  logic signed [16:0] error_next;
  logic [15:0] error_size;

  assign length     = 16'd1 << window_log2;
  assign step       = count - count_last;
  assign error_next = 17'(freq_error) + 17'($signed({1'b0, step})) - 17'sd1;
  assign error_size = freq_error[15] ? 16'(-freq_error) : freq_error;

  // -------------------------------------------------------------------------
  // Window of 2^k reference periods
  // -------------------------------------------------------------------------

  // The error adds the divider periods of every reference period less one,
  // so it stays exact over windows far longer than the 8-bit count wraps.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      finishing  <= 1'b0;
      elapsed    <= '0;
      count_last <= '0;
      excursions <= '0;
      freq_error <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
    end else if (start) begin
      running    <= 1'b1;
      finishing  <= 1'b0;
      elapsed    <= '0;
      count_last <= count;
      excursions <= '0;
      freq_error <= '0;
      done       <= 1'b0;
      pass       <= 1'b0;
    end else if (running) begin
      count_last <= count;
      elapsed    <= elapsed + 16'd1;

      if ((win_hi || win_lo) && excursions != 16'hffff)
        excursions <= excursions + 16'd1;

      // saturate
      if (error_next > 17'sd32767)       freq_error <= 16'sh7fff;
      else if (error_next < -17'sd32767) freq_error <= -16'sh7fff;
      else                               freq_error <= error_next[15:0];

      if (elapsed == length - 16'd1) begin
        running   <= 1'b0;
        finishing <= 1'b1;
      end
    end else if (finishing) begin
      finishing <= 1'b0;
      done      <= 1'b1;
      pass      <= (excursions <= 16'(excursion_limit)) && (error_size <= 16'(error_limit));
    end else if (clear) begin
      done <= 1'b0;
      pass <= 1'b0;
    end
  end

endmodule
