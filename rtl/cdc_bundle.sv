// ===========================================================================
// cdc_bundle.sv                    Multi-bit crossing by toggle handshake
// ===========================================================================

module cdc_bundle #(
    parameter int   WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             src_load,
    output logic             src_ready,

    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_update
);

  logic [WIDTH-1:0] hold;
  logic             request;
  logic             request_seen;
  logic             acknowledge;
  logic             acknowledge_seen;

  // -------------------------------------------------------------------------
  // Source side
  // -------------------------------------------------------------------------

  // hold stays still from the toggle of request until acknowledge returns
  assign src_ready = (acknowledge_seen == request);

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      hold    <= RESET_VALUE;
      request <= 1'b0;
    end else if (src_load && src_ready) begin
      hold    <= src_data;
      request <= ~request;
    end
  end

  sync2 u_acknowledge (
      .clk  (src_clk),
      .rst_n(src_rst_n),
      .d    (acknowledge),
      .q    (acknowledge_seen)
  );

  // -------------------------------------------------------------------------
  // Destination side
  // -------------------------------------------------------------------------

  sync2 u_request (
      .clk  (dst_clk),
      .rst_n(dst_rst_n),
      .d    (request),
      .q    (request_seen)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data    <= RESET_VALUE;
      dst_update  <= 1'b0;
      acknowledge <= 1'b0;
    end else begin
      dst_update <= (request_seen != acknowledge);
      if (request_seen != acknowledge) begin
        dst_data    <= hold;
        acknowledge <= request_seen;
      end
    end
  end

endmodule
