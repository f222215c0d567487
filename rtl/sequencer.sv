// ===========================================================================
// sequencer.sv                     Start-up, calibration and lock states
// ===========================================================================

module sequencer #(
    // About 0.1 us for the constant-gm bias and its ladder to start.
    parameter int BIAS_WAIT        = 24,
    // C1 charges from vpreset with a time constant near 124 ns at typical,
    // so the preset runs three time constants before the first count. It
    // stays on through the search, which counts at vpreset.
    parameter int PRESET_WAIT      = 96,
    // 0.5 us of acquisition and 32 quiet periods
    parameter int HELPER_LIMIT     = 160,
    parameter int TUNE_WAIT        = 4,
    parameter int HANDOVER_TIMEOUT = 32,
    parameter int HANDOVER_LIMIT   = 512,
    parameter int RECOVER_WAIT     = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    // configuration
    input  logic       enable,
    input  logic       restart,
    input  logic       manual_band,
    input  logic       resume,
    input  logic [3:0] band_manual,
    input  logic       ref_missing,

    // band search
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic       search_fail,
    output logic       search_start,
    output logic       search_abort,

    // helper
    input  logic       settled,
    input  logic       up_dominant,
    input  logic       balance,
    output logic       helper_on,
    output logic       helper_restart,

    // tuning monitor and lock monitor
    input  logic       tune_hi,
    input  logic       tune_lo,
    input  logic       locked,
    input  logic       loss_window,
    input  logic       count_error,

    // analog controls
    output logic [3:0] band,
    output logic       en_bias,
    output logic       en_ring,
    output logic       en_gm,
    output logic       en_out,
    output logic       preset,
    output logic       monitor_active,
    output logic       recovering,
    output logic       cal_fail,
    output logic       in_lock,
    output logic       new_calibration
);

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    PRESET,
    SEARCH,
    HELPER,
    TUNE,
    HANDOVER,
    SAMPLER,
    LOCKED,
    RECOVER,
    FAILED
  } state_t;

  state_t     state;
  logic [9:0] timer;
  logic       step_used;
  logic       limit_used;
  logic       step_up;
  logic       can_step;
  logic       tune_outside;
  logic       calibrating;

  // -------------------------------------------------------------------------
  // Band step
  // -------------------------------------------------------------------------

  // A faster band has the higher code. The helper's dominant pulse and the
  // tuning monitor's side give the direction.
  always_comb begin
    if (state == HELPER) step_up = up_dominant;
    else                 step_up = tune_hi;
  end

  assign can_step     = !step_used && !manual_band &&
                        (step_up ? (band != 4'd15) : (band != 4'd0));
  assign tune_outside = tune_hi || tune_lo;
  assign calibrating  = (state != OFF) && (state != BIAS);

  // -------------------------------------------------------------------------
  // State machine
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      step_used      <= 1'b0;
      limit_used     <= 1'b0;
      band           <= 4'd8;
      search_start   <= 1'b0;
      helper_restart <= 1'b0;
    end else begin
      search_start   <= 1'b0;
      helper_restart <= 1'b0;
      timer          <= timer + 10'd1;

      if (manual_band) band <= band_manual;

      if (!enable) begin
        state <= OFF;

      end else if (calibrating && (restart || ref_missing)) begin
        state     <= PRESET;
        timer     <= '0;
        step_used <= 1'b0;
        if (restart) limit_used <= 1'b0;

      end else begin
        case (state)
          // A resume (CTRL[5] with a manual band) takes the stored band and
          // loop setting and goes straight to the sampler, with no preset and
          // no search, for a loop whose analog part is already running.
          OFF: begin
            timer      <= '0;
            step_used  <= 1'b0;
            limit_used <= 1'b0;
            if (resume && manual_band) state <= SAMPLER;
            else                       state <= BIAS;
          end

          BIAS: begin
            if (timer == 10'(BIAS_WAIT - 1)) begin
              state <= PRESET;
              timer <= '0;
            end
          end

          PRESET: begin
            if (timer == 10'(PRESET_WAIT - 1)) begin
              timer          <= '0;
              helper_restart <= 1'b1;
              if (manual_band) begin
                state <= HELPER;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end
          end

          SEARCH: begin
            if (!search_start) band <= search_band;
            if (search_done) begin
              timer          <= '0;
              helper_restart <= 1'b1;
              if (search_fail) state <= FAILED;
              else             state <= HELPER;
            end
          end

          // one retry a band step away, towards the dominant pulse
          HELPER: begin
            if (settled) begin
              state <= TUNE;
              timer <= '0;
            end else if (timer == 10'(HELPER_LIMIT - 1)) begin
              timer <= '0;
              if (can_step) begin
                band           <= step_up ? band + 4'd1 : band - 4'd1;
                step_used      <= 1'b1;
                helper_restart <= 1'b1;
              end else begin
                state <= FAILED;
              end
            end
          end

          // the same single step, towards the middle of the fine tune
          TUNE: begin
            if (timer == 10'(TUNE_WAIT - 1)) begin
              timer <= '0;
              if (tune_outside && can_step) begin
                band           <= step_up ? band + 4'd1 : band - 4'd1;
                step_used      <= 1'b1;
                helper_restart <= 1'b1;
                state          <= HELPER;
              end else begin
                state <= HANDOVER;
              end
            end
          end

          // A second restart from the limit since the last lock, NDIV write
          // or start fails, so that a loop that can never lock reports it.
          HANDOVER: begin
            if (locked) begin
              state      <= LOCKED;
              limit_used <= 1'b0;
            end else if (timer == 10'(HANDOVER_LIMIT - 1)) begin
              timer      <= '0;
              step_used  <= 1'b0;
              limit_used <= 1'b1;
              if (limit_used) state <= FAILED;
              else            state <= PRESET;
            end else if (timer >= 10'(HANDOVER_TIMEOUT) && balance) begin
              state <= SAMPLER;
            end
          end

          // helper isolated after a balance, still under the overall limit
          SAMPLER: begin
            if (locked) begin
              state      <= LOCKED;
              limit_used <= 1'b0;
            end else if (timer == 10'(HANDOVER_LIMIT - 1)) begin
              timer      <= '0;
              step_used  <= 1'b0;
              limit_used <= 1'b1;
              if (limit_used) state <= FAILED;
              else            state <= PRESET;
            end
          end

          LOCKED: begin
            if (count_error) begin
              state     <= PRESET;
              timer     <= '0;
              step_used <= 1'b0;
            end else if (loss_window) begin
              state <= RECOVER;
              timer <= '0;
            end
          end

          // sampler alone after a window-only loss
          RECOVER: begin
            if (count_error) begin
              state     <= PRESET;
              timer     <= '0;
              step_used <= 1'b0;
            end else if (locked) begin
              state      <= LOCKED;
              limit_used <= 1'b0;
            end else if (timer == 10'(RECOVER_WAIT - 1)) begin
              state          <= HANDOVER;
              timer          <= '0;
              helper_restart <= 1'b1;
            end
          end

          FAILED: ;

          default: state <= OFF;
        endcase
      end
    end
  end

  // -------------------------------------------------------------------------
  // Controls by state
  // -------------------------------------------------------------------------

  assign search_abort   = (state != SEARCH);
  assign helper_on      = (state == HELPER) || (state == TUNE) || (state == HANDOVER);
  assign monitor_active = (state == HANDOVER) || (state == SAMPLER) ||
                          (state == LOCKED) || (state == RECOVER);
  assign recovering     = (state == RECOVER);

  // every entry to PRESET restarts the timer
  assign new_calibration = (state == PRESET) && (timer == '0);

  // registered, so that no decoding glitch reaches an analog enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_bias  <= 1'b0;
      en_ring  <= 1'b0;
      en_gm    <= 1'b0;
      en_out   <= 1'b0;
      preset   <= 1'b0;
      cal_fail <= 1'b0;
      in_lock  <= 1'b0;
    end else begin
      en_bias  <= (state != OFF);
      en_ring  <= (state != OFF) && (state != BIAS);
      en_gm    <= monitor_active;
      en_out   <= monitor_active;
      preset   <= (state == PRESET) || (state == SEARCH) || (state == FAILED);
      cal_fail <= (state == FAILED);
      in_lock  <= (state == LOCKED);
    end
  end

endmodule
