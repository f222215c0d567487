// ===========================================================================
// handover.sv                      Helper release, settling and balance
// ===========================================================================

module handover #(
    parameter int QUIET    = 32,
    parameter int EVIDENCE = 24
) (
    input  logic clk,
    input  logic rst_n,
    input  logic helper_on,
    input  logic restart,
    input  logic up_seen,
    input  logic dn_seen,
    input  logic win_hi,
    input  logic win_lo,
    output logic en_pfd,
    output logic en_cp,
    output logic settled,
    output logic up_dominant,
    output logic balance
);

  logic [5:0] quiet;
  logic [5:0] up_count;
  logic [5:0] dn_count;
  logic [5:0] hi_count;
  logic [5:0] lo_count;
  logic       pulse;
  logic       up_full;
  logic       dn_full;
  logic       hi_full;
  logic       lo_full;

  // -------------------------------------------------------------------------
  // PFD release and pump connection
  // -------------------------------------------------------------------------

  // The PFD leaves reset on the falling edge of clk_ref, 2 ns from both of
  // its inputs in lock, so that its first pulse is a true phase difference.
  // The pump follows one period later. Both drop together on a falling edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_pfd <= 1'b0;
      en_cp  <= 1'b0;
    end else begin
      en_pfd <= helper_on;
      en_cp  <= helper_on & en_pfd;
    end
  end

  // -------------------------------------------------------------------------
  // Quiet periods
  // -------------------------------------------------------------------------

  assign pulse   = up_seen | dn_seen;
  assign settled = (quiet == 6'(QUIET));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                quiet <= '0;
    else if (restart || !en_cp) quiet <= '0;
    else if (pulse)            quiet <= '0;
    else if (!settled)         quiet <= quiet + 6'd1;
  end

  // -------------------------------------------------------------------------
  // Pulse and window history
  // -------------------------------------------------------------------------

  sliding_count u_up (
      .clk   (clk),
      .rst_n (rst_n),
      .clear (restart),
      .enable(en_cp),
      .sample(up_seen),
      .count (up_count),
      .full  (up_full)
  );

  sliding_count u_dn (
      .clk   (clk),
      .rst_n (rst_n),
      .clear (restart),
      .enable(en_cp),
      .sample(dn_seen),
      .count (dn_count),
      .full  (dn_full)
  );

  sliding_count u_hi (
      .clk   (clk),
      .rst_n (rst_n),
      .clear (restart),
      .enable(en_cp),
      .sample(win_hi),
      .count (hi_count),
      .full  (hi_full)
  );

  sliding_count u_lo (
      .clk   (clk),
      .rst_n (rst_n),
      .clear (restart),
      .enable(en_cp),
      .sample(win_lo),
      .count (lo_count),
      .full  (lo_full)
  );

  assign up_dominant = (up_count > dn_count);

  // The transconductor steers I_T/4 - I_h/2 into vctrl, where I_h is the
  // current of the pair's vhold side: with vhold low that side takes more
  // of the tail, and the slice sinks. So win_lo means the sampler pulls
  // vctrl down, and win_hi up. A balance, the helper and the sampler
  // pulling against each other, pairs up pulses with win_lo and dn pulses
  // with win_hi.
  assign balance = up_full && dn_full && hi_full && lo_full &&
                   ((up_count >= 6'(EVIDENCE) && lo_count >= 6'(EVIDENCE)) ||
                    (dn_count >= 6'(EVIDENCE) && hi_count >= 6'(EVIDENCE)));

endmodule
