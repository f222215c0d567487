// ===========================================================================
// lock_monitor.sv                  Lock, loss of lock and reference watch
// ===========================================================================

module lock_monitor #(
    parameter int SAMPLES      = 32,
    parameter int LOCK_INSIDE  = 24,
    parameter int LOSS_OUTSIDE = 20,
    parameter int COUNT_WINDOW = 16,
    // The window also passes samples near the unstable crossing, where the
    // phase can dwell for some 30 periods while the loop turns round during
    // acquisition. There the lock condition must hold for this many periods
    // on end. A recovery after a window-only loss, with the count right,
    // takes the condition at once.
    parameter int CONFIRM      = 32,
    parameter int REF_TIMEOUT  = 8,
    // The count moves at least once in three periods on the slowest band at
    // slow, so this many still periods mean that the divider has stopped.
    parameter int STOP_PERIODS = 8
) (
    // reference domain
    input  logic       clk_ref,
    input  logic       ref_rst_n,
    input  logic       disabled,
    input  logic       active,
    input  logic       recovering,
    input  logic       win_hi,
    input  logic       win_lo,
    input  logic [7:0] count,
    output logic       locked,
    output logic       loss_window,
    output logic       loss_count,
    output logic       count_error,
    output logic       ref_missing_seen,

    // divider domain
    input  logic       clk_div,
    input  logic       div_rst_n,
    input  logic       clear_lol_toggle,
    input  logic       clear_ref_lost_toggle,
    output logic       lock,
    output logic       lol,
    output logic       ref_lost
);

  logic [5:0] outside;
  logic       history_full;
  logic [4:0] window_timer;
  logic [7:0] window_start;
  logic [7:0] window_periods;
  logic       window_end;
  logic       window_right;
  logic       count_ok;
  logic       lock_condition;
  logic [5:0] confirm;
  logic [3:0] ref_binary;
  logic [3:0] ref_gray;
  logic [7:0] count_last;
  logic [3:0] still;
  logic       flags_clear;

  // ==========================================================================
  // Reference domain
  // ==========================================================================

  sliding_count #(.LENGTH(SAMPLES)) u_outside (
      .clk   (clk_ref),
      .rst_n (ref_rst_n),
      .clear (!active),
      .enable(1'b1),
      .sample(win_hi | win_lo),
      .count (outside),
      .full  (history_full)
  );

  // -------------------------------------------------------------------------
  // Count check
  // -------------------------------------------------------------------------

  // A locked loop counts exactly, so any difference from the window length
  // is an error.
  assign window_periods = count - window_start;
  assign window_end     = active && (window_timer == 5'(COUNT_WINDOW - 1));
  assign window_right   = (window_periods == 8'(COUNT_WINDOW));
  assign count_error    = window_end && !window_right;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_timer <= '0;
      window_start <= '0;
      count_ok     <= 1'b0;
    end else if (!active) begin
      window_timer <= '0;
      window_start <= count;
      count_ok     <= 1'b0;
    end else if (window_end) begin
      window_timer <= '0;
      window_start <= count;
      count_ok     <= window_right;
    end else begin
      window_timer <= window_timer + 5'd1;
    end
  end

  // -------------------------------------------------------------------------
  // Lock decision
  // -------------------------------------------------------------------------

  assign loss_count  = locked && count_error;
  assign loss_window = locked && !count_error && (outside >= 6'(LOSS_OUTSIDE));

  assign lock_condition = history_full && count_ok && !count_error && (outside <= 6'(SAMPLES - LOCK_INSIDE));

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      locked  <= 1'b0;
      confirm <= '0;
    end else if (!active || loss_count || loss_window) begin
      locked  <= 1'b0;
      confirm <= '0;
    end else if (!lock_condition) begin
      confirm <= '0;
    end else if (recovering || confirm == 6'(CONFIRM)) begin
      locked <= 1'b1;
    end else begin
      confirm <= confirm + 6'd1;
    end
  end

  // Reference activity for the divider domain. A Gray count of 16 keeps
  // moving between two divider samples at any divider rate, where a toggle
  // would alias when the divider period nears two reference periods.
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_binary <= '0;
      ref_gray   <= '0;
    end else begin
      ref_binary <= ref_binary + 4'd1;
      ref_gray   <= (ref_binary + 4'd1) ^ ((ref_binary + 4'd1) >> 1);
    end
  end

  // -------------------------------------------------------------------------
  // Divider watch and flag clear
  // -------------------------------------------------------------------------

  // The divider stops with the ring, and then its own flops can no longer
  // drop lock. flags_clear clears them from here when the part is disabled
  // or the count stands still. It rises one period before locked falls on a
  // disable, so a disable by the host raises no lol.
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count_last  <= '0;
      still       <= '0;
      flags_clear <= 1'b1;
    end else begin
      count_last  <= count;
      flags_clear <= disabled || (still == 4'(STOP_PERIODS));

      if (count != count_last)            still <= '0;
      else if (still != 4'(STOP_PERIODS)) still <= still + 4'd1;
    end
  end

  // ==========================================================================
  // Divider domain
  // ==========================================================================

  // lock, lol and ref_lost are driven from here, because the divider runs on
  // when the reference stops and the flags must stay valid. flags_clear
  // resets them at once and is released on clk_div.

  logic       flags_rst_n;
  logic [3:0] ref_gray_seen;
  logic [3:0] ref_gray_last;
  logic       locked_seen;
  logic       clear_lol_seen;
  logic       clear_lol_last;
  logic       clear_ref_lost_seen;
  logic       clear_ref_lost_last;
  logic [3:0] silence;
  logic [3:0] silence_next;
  logic       ref_missing_next;
  logic       lock_next;
  logic       ref_gone;
  logic       ref_echo;

  reset_sync u_flags_reset (
      .clk       (clk_div),
      .rst_n     (div_rst_n && !flags_clear),
      .rst_n_sync(flags_rst_n)
  );

  sync2 #(.WIDTH(4)) u_ref_gray (
      .clk  (clk_div),
      .rst_n(div_rst_n),
      .d    (ref_gray),
      .q    (ref_gray_seen)
  );

  sync2 u_locked (
      .clk  (clk_div),
      .rst_n(flags_rst_n),
      .d    (locked),
      .q    (locked_seen)
  );

  sync2 #(.WIDTH(2)) u_clear (
      .clk  (clk_div),
      .rst_n(div_rst_n),
      .d    ({clear_lol_toggle, clear_ref_lost_toggle}),
      .q    ({clear_lol_seen, clear_ref_lost_seen})
  );

  // -------------------------------------------------------------------------
  // Reference watch
  // -------------------------------------------------------------------------

  always_comb begin
    if (ref_gray_seen != ref_gray_last)      silence_next = '0;
    else if (silence == 4'(REF_TIMEOUT))     silence_next = silence;
    else                                     silence_next = silence + 4'd1;
  end

  assign ref_missing_next = (silence_next == 4'(REF_TIMEOUT));
  assign lock_next        = locked_seen && !ref_missing_next && !ref_gone;

  // The reference domain stops with locked still set. ref_gone holds the
  // loss until that domain has echoed it and dropped locked, so the restart
  // cannot be missed when the reference returns and no stale lock reaches
  // the pin.
  always_ff @(posedge clk_div or negedge flags_rst_n) begin
    if (!flags_rst_n)                   ref_gone <= 1'b0;
    else if (ref_missing_next)          ref_gone <= 1'b1;
    else if (ref_echo && !locked_seen)  ref_gone <= 1'b0;
  end

  sync2 u_ref_echo (
      .clk  (clk_div),
      .rst_n(flags_rst_n),
      .d    (ref_missing_seen),
      .q    (ref_echo)
  );

  // -------------------------------------------------------------------------
  // Flags
  // -------------------------------------------------------------------------

  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      ref_gray_last       <= '0;
      clear_lol_last      <= 1'b0;
      clear_ref_lost_last <= 1'b0;
    end else begin
      ref_gray_last       <= ref_gray_seen;
      clear_lol_last      <= clear_lol_seen;
      clear_ref_lost_last <= clear_ref_lost_seen;
    end
  end

  always_ff @(posedge clk_div or negedge flags_rst_n) begin
    if (!flags_rst_n) begin
      silence  <= '0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      ref_lost <= 1'b0;
    end else begin
      silence <= silence_next;
      lock    <= lock_next;

      if (lock && !lock_next)                        lol <= 1'b1;
      else if (clear_lol_seen != clear_lol_last)     lol <= 1'b0;

      if (ref_missing_next)                                ref_lost <= 1'b1;
      else if (clear_ref_lost_seen != clear_ref_lost_last) ref_lost <= 1'b0;
    end
  end

  sync2 u_ref_missing (
      .clk  (clk_ref),
      .rst_n(ref_rst_n),
      .d    (ref_gone),
      .q    (ref_missing_seen)
  );

endmodule
