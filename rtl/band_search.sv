// ===========================================================================
// band_search.sv                   Binary band search by frequency count
// ===========================================================================

module band_search #(
    // A new band reaches the ring one period later, through the sequencer's
    // register, and the count lags the divider by two and a half periods.
    // The window opens after both.
    parameter int GUARD     = 4,
    parameter int PERIODS   = 32,
    // The fine tune reaches at least 6% beyond vpreset at bands 0 and 15 at
    // every corner, about two counts of 32 with the count's own one.
    parameter int TOLERANCE = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [7:0] count,
    output logic [3:0] band,
    output logic       done,
    output logic       fail
);

  typedef enum logic [1:0] {
    IDLE,
    GUARD_WAIT,
    COUNTING
  } state_t;

  state_t     state;
  logic [3:0] result;
  logic [3:0] bit_mask;
  logic       checking;
  logic [5:0] timer;
  logic [7:0] count_start;
  logic [7:0] periods;
  logic [3:0] kept;

  assign periods = count - count_start;
  assign kept    = (periods <= 8'(PERIODS)) ? band : result;

  // -------------------------------------------------------------------------
  // Search steps
  // -------------------------------------------------------------------------

  // Each step tries the next bit and keeps it when the ring runs no faster
  // than N times the reference, as the model's search does. A search that
  // ends at band 0 or 15 counts that band once more, because the ring may
  // not reach N there. The check is one-sided. A search ends at band 0 only
  // when band 1 is too fast, so a low count there is a target within band
  // 1's fine tune, and the same holds above band 15's neighbour.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      result      <= '0;
      bit_mask    <= '0;
      checking    <= 1'b0;
      timer       <= '0;
      count_start <= '0;
      band        <= 4'd8;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;

      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              result   <= '0;
              bit_mask <= 4'b1000;
              checking <= 1'b0;
              band     <= 4'd8;
              fail     <= 1'b0;
              timer    <= '0;
              state    <= GUARD_WAIT;
            end
          end

          // settle the count pipeline on the new band
          GUARD_WAIT: begin
            timer <= timer + 6'd1;
            if (timer == 6'(GUARD - 1)) begin
              count_start <= count;
              timer       <= '0;
              state       <= COUNTING;
            end
          end

          COUNTING: begin
            timer <= timer + 6'd1;
            if (timer == 6'(PERIODS - 1)) begin
              timer <= '0;
              if (checking) begin
                if (band == 4'd0) fail <= (periods > 8'(PERIODS + TOLERANCE));
                else              fail <= (periods + 8'(TOLERANCE) < 8'(PERIODS));
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                result <= kept;
                if (bit_mask == 4'b0001) begin
                  band <= kept;
                  if (kept == 4'd0 || kept == 4'd15) begin
                    checking <= 1'b1;
                    state    <= GUARD_WAIT;
                  end else begin
                    done  <= 1'b1;
                    state <= IDLE;
                  end
                end else begin
                  bit_mask <= bit_mask >> 1;
                  band     <= kept | (bit_mask >> 1);
                  state    <= GUARD_WAIT;
                end
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
