// ===========================================================================
// ctrl_cosim.sv                    censa_ctrl inside the transistor loop
// ===========================================================================

`timescale 1ps / 1ps

// ngspice's d_cosim maps its first node to the most significant bit of each
// port, so the deck lists the nets from the top bit down.
//
// The analog controls are driven from here. Until censa_ctrl's own outputs
// first show the sampler state they carry the operating point (BAND, GM,
// WIN, N and the sampler state's enables), because the run starts near lock
// while the logic is still in reset. From that moment, marked by in_control,
// they carry the logic's outputs.
//
// Each control leaves as its departure from the operating point, and the
// deck's bridges map 0 to the operating level. d_cosim's outputs read 0 until
// its first event, so the controls stand at the operating point from t = 0.
// The shim passes no more than 32 bits a port, so they take a port of their
// own.
module ctrl_cosim #(
    parameter int BAND          = 8,
    parameter int GM            = 1,
    parameter int WIN           = 2,
    parameter int N             = 32,
    parameter int RESET_RELEASE = 2000,     // ps
    parameter int BUS_HALF      = 1250      // ps
) (
    input  logic [7:0]  inputs,
    output logic [27:0] outputs,
    output logic [18:0] departure
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] NDIV   = 4'd1;
  localparam logic [3:0] BANDS  = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] LOOP   = 4'd9;

  localparam logic [15:0] ENABLE = 16'h0001;
  localparam logic [15:0] RESUME = 16'h0038;    // manual band, manual loop, resume

  logic        clk_ref;
  logic        clk_div;
  logic        up;
  logic        dn;
  logic        win_hi;
  logic        win_lo;
  logic        tune_hi;
  logic        tune_lo;

  logic        rst_n;
  logic        bus_clk    = 1'b0;
  logic [3:0]  address    = CTRL;
  logic        write      = 1'b0;
  logic [15:0] write_data = '0;
  logic [15:0] read_data;

  logic [3:0]  band;
  logic [3:0]  s;
  logic        en_bias;
  logic        en_ring;
  logic        en_gm;
  logic        en_pfd;
  logic        en_cp;
  logic        en_out;
  logic        preset;
  logic [1:0]  gm;
  logic [1:0]  win;
  logic        lock;
  logic        lol;
  logic        ref_lost;

  logic        polling;
  logic        wrong_band;
  logic        tune_edge;
  logic [3:0]  ref_edges;
  logic [3:0]  div_edges;

  logic [18:0] controls;
  logic [18:0] operating;
  logic        sampler;
  logic        in_control = 1'b0;
  logic        count_check;

  assign {clk_ref, clk_div, up, dn, win_hi, win_lo, tune_hi, tune_lo} = inputs;

  assign controls  = {band, s, en_bias, en_ring, en_gm, en_pfd, en_cp, en_out, preset, gm, win};
  assign operating = {4'(BAND), 4'(N - 24), 7'b1110010, 2'(GM), 2'(WIN)};

  assign outputs = {lock, lol, ref_lost, wrong_band, tune_edge, controls,
                    ref_edges[3], div_edges[3], in_control, count_check};

  censa_ctrl dut (
      .rst_n     (rst_n),
      .clk_ref   (clk_ref),
      .up        (up),
      .dn        (dn),
      .win_hi    (win_hi),
      .win_lo    (win_lo),
      .tune_hi   (tune_hi),
      .tune_lo   (tune_lo),
      .band      (band),
      .s         (s),
      .en_bias   (en_bias),
      .en_ring   (en_ring),
      .en_gm     (en_gm),
      .en_pfd    (en_pfd),
      .en_cp     (en_cp),
      .en_out    (en_out),
      .preset    (preset),
      .gm        (gm),
      .win       (win),
      .clk_div   (clk_div),
      .lock      (lock),
      .lol       (lol),
      .ref_lost  (ref_lost),
      .bus_clk   (bus_clk),
      .address   (address),
      .write     (write),
      .write_data(write_data),
      .read_data (read_data)
  );

  // ==========================================================================
  // Host
  // ==========================================================================

  always #(BUS_HALF) bus_clk = ~bus_clk;

  task automatic bus_write(input logic [3:0] where, input logic [15:0] value);
    @(negedge bus_clk);
    address    = where;
    write      = 1'b1;
    write_data = value;
  endtask

  // The analog nets start from zero and can glitch, so the reset is held
  // until shortly before the first reference edge. It falls from x at 1 ps,
  // which fires the asynchronous resets.
  initial begin
    #1 rst_n = 1'b0;
    #(RESET_RELEASE - 1) rst_n = 1'b1;
    repeat (2) @(posedge bus_clk);

    // The sequencer leaves OFF on the first reference edge after reset, with
    // the reset configuration, before any write can cross. The first write
    // crosses alone and turns it off. The others are made before its
    // acknowledge returns, so they cross together and start the sampler
    // state from OFF.
    bus_write(CTRL, RESUME);
    bus_write(NDIV, 16'(N));
    bus_write(BANDS, 16'(BAND));
    bus_write(LOOP, 16'((WIN << 2) | GM));
    bus_write(CTRL, RESUME | ENABLE);

    @(negedge bus_clk);
    write   = 1'b0;
    address = STATUS;
    $display("ctrl_cosim: registers written at %0t ps, band %0d gm %0d win %0d N %0d",
             $time, BAND, GM, WIN, N);
  end

  // read data follows the address by one bus_clk
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      polling    <= 1'b0;
      wrong_band <= 1'b0;
      tune_edge  <= 1'b0;
    end else begin
      polling <= (address == STATUS) && !write;
      if (polling) begin
        wrong_band <= read_data[3];
        tune_edge  <= read_data[6];
      end
    end
  end

  // ==========================================================================
  // Controls to the deck
  // ==========================================================================

  assign sampler = en_bias && en_ring && en_gm && en_out && !en_pfd && !en_cp && !preset;

  // Taken once and kept. The outputs are x before the reset falls, so only
  // a known 1 counts.
  always @(sampler) if (sampler === 1'b1) in_control = 1'b1;

  assign departure = in_control ? controls ^ operating : '0;

  // Last period of each 16-period count window of the lock monitor, whose
  // count is checked on the clk_ref edge that ends it.
  assign count_check = dut.u_monitor.window_end;

  // ==========================================================================
  // Edge counts
  // ==========================================================================

  // Each top bit toggles every eight edges, so the edges that crossed the
  // bridges can be checked against the analog waveforms.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_edges <= '0;
    else        ref_edges <= ref_edges + 4'd1;
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) div_edges <= '0;
    else        div_edges <= div_edges + 4'd1;
  end

endmodule
