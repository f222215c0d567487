// ===========================================================================
// pulse_catch.sv                   Helper PFD pulse capture
// ===========================================================================

module pulse_catch (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic pulse,
    output logic seen
);

  logic held;

  // The pulse sets the flop asynchronously and the falling edge of clk_ref
  // clears it. Near lock the PFD pulses start and end close to the rising
  // edges, so a pulse is caught once. A release at the clock edge can leave
  // held metastable, which the synchroniser absorbs.
  always_ff @(negedge clk_ref or posedge pulse) begin
    if (pulse) held <= 1'b1;
    else       held <= 1'b0;
  end

  sync2 #(.FALLING(1'b1)) u_sync (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .d    (held),
      .q    (seen)
  );

endmodule
