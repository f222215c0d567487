// ===========================================================================
// reset_test.sv                    Known outputs through reset under traffic
// ===========================================================================

`timescale 1ns / 1ps

`define PROBE(signal) \
  begin \
    samples++; \
    if ($isunknown(signal)) report(`"signal`", $sformatf("%b", signal)); \
  end

`define LOW_IN_RESET(signal) \
  if (signal !== '0) mismatch(`"signal`", $sformatf("%b", signal));

module reset_test;

  // ==========================================================================
  // Parameters
  // ==========================================================================

  parameter int  SEED           = 1729;
  parameter int  EPISODES       = 24;
  parameter int  EPISODE_CYCLES = 2000;   // reference periods
  parameter int  HOLD_MAX       = 8;      // reference periods
  parameter int  STOP_MAX       = 400;    // reference periods a clock stays stopped
  parameter int  WRITE_ODDS     = 12;     // one bus cycle in this many
  parameter int  MAX_REPORTS    = 10;
  parameter real REF_PERIOD     = 4.0;
  parameter real BUS_PERIOD     = 10.3;
  parameter real SAMPLE_DELAY   = 0.005;
  parameter real PROBE_PERIOD   = 0.997;

  localparam int DIV_HALF = 2000;         // ps
  localparam int DIV_SPAN = 50;

  integer seed = SEED;

  // ==========================================================================
  // Device
  // ==========================================================================

  logic        rst_n      = 1'b1;
  logic        clk_ref    = 1'b0;
  logic        clk_div    = 1'b0;
  logic        bus_clk    = 1'b0;
  logic        up         = 1'b0;
  logic        dn         = 1'b0;
  logic        win_hi     = 1'b0;
  logic        win_lo     = 1'b0;
  logic        tune_hi    = 1'b0;
  logic        tune_lo    = 1'b0;
  logic [3:0]  address    = 4'd0;
  logic        write      = 1'b0;
  logic [15:0] write_data = 16'd0;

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
  logic [15:0] read_data;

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
  // Clocks
  // ==========================================================================

  // Each clock stops at its current level while its run bit is low.
  bit ref_run = 1'b1;
  bit div_run = 1'b1;
  bit bus_run = 1'b1;

  always #(REF_PERIOD / 2.0) if (ref_run) clk_ref = ~clk_ref;

  initial begin
    #1.3;
    forever #(BUS_PERIOD / 2.0) if (bus_run) bus_clk = ~bus_clk;
  end

  // The divider half period sweeps a triangle between 1.9 ns and 2.1 ns, so
  // its phase keeps slipping against clk_ref.
  initial begin : divider_clock
    int drift;
    int direction;

    drift     = 0;
    direction = 1;
    #0.7;
    forever begin
      #((DIV_HALF + 2 * drift) * 1ps);
      if (div_run) clk_div = ~clk_div;
      if (drift == DIV_SPAN || drift == -DIV_SPAN) direction = -direction;
      drift += direction;
    end
  end

  // ==========================================================================
  // Analog inputs
  // ==========================================================================

  // Activity changes every few hundred periods between quiet, sparse and
  // busy, so that the helper can settle and the sequencer walks further.
  int activity = 0;

  initial begin : activity_mode
    forever begin
      case ($unsigned($random(seed)) % 3)
        0:       activity = 0;
        1:       activity = 2;
        default: activity = 16;
      endcase
      repeat (64 + $unsigned($random(seed)) % 448) @(posedge clk_ref);
    end
  end

  function automatic logic chance();
    return ($unsigned($random(seed)) % 32) < activity;
  endfunction

  // comparators settle within the first half of the period
  always @(posedge clk_ref) begin
    #(($unsigned($random(seed)) % 1500 + 300) * 1ps);
    win_hi  = chance();
    win_lo  = !win_hi && chance();
    tune_hi = chance();
    tune_lo = !tune_hi && chance();
  end

  always @(posedge clk_ref) begin
    if (chance()) begin
      #(($unsigned($random(seed)) % 1800 + 10) * 1ps);
      up = 1'b1;
      #(($unsigned($random(seed)) % 1500 + 50) * 1ps);
      up = 1'b0;
    end
  end

  always @(posedge clk_ref) begin
    if (chance()) begin
      #(($unsigned($random(seed)) % 1800 + 10) * 1ps);
      dn = 1'b1;
      #(($unsigned($random(seed)) % 1500 + 50) * 1ps);
      dn = 1'b0;
    end
  end

  // ==========================================================================
  // Register traffic
  // ==========================================================================

  // Driven on the falling edge. CTRL keeps enable set in most writes and
  // NDIV is often given a value near the valid range 24 to 32, because
  // uniform data would leave the sequencer off or never change N.
  always @(negedge bus_clk) begin
    address    = 4'($random(seed));
    write      = ($unsigned($random(seed)) % WRITE_ODDS) == 0;
    write_data = 16'($random(seed));
    if (address == 4'd0 && ($unsigned($random(seed)) % 8) != 0) write_data[0] = 1'b1;
    if (address == 4'd1 && $random(seed) % 2 == 0)
      write_data = 16'(20 + $unsigned($random(seed)) % 16);
  end

  // ==========================================================================
  // Reset episodes
  // ==========================================================================

  bit          armed            = 1'b0;
  int          samples          = 0;
  int          reset_samples    = 0;
  int          stopped_samples  = 0;
  int          x_outputs        = 0;
  int          reset_mismatches = 0;
  int          state_hits [16];
  string       state_names[16];
  string       stopped = "none";

  // The first reset ends the power-up X.
  always @(negedge rst_n) armed = 1'b1;

  task automatic stop(input int clock, input bit run);
    case (clock)
      1:       ref_run = run;
      2:       div_run = run;
      3:       bus_run = run;
      default: ;
    endcase
  endtask

  // Episodes take turns with every clock running, clk_ref stopped, clk_div
  // stopped and bus_clk stopped. A stopped clock stops before reset, stays
  // stopped through it and starts again some time after its release. Times
  // are delays, because any one clock may be the stopped one.
  initial begin : episodes
    int lead;
    int hold;
    int pause;
    int clock;
    int stops[4];
    string clock_names[4] = '{"none", "clk_ref", "clk_div", "bus_clk"};

    $timeformat(-9, 3, " ns", 0);
    $display("seed = %0d", SEED);
    $display("episodes = %0d, reference periods each = %0d", EPISODES, EPISODE_CYCLES);

    for (int episode = 0; episode < EPISODES; episode++) begin
      clock = episode % 4;
      lead  = 16 + $unsigned($random(seed)) % (EPISODE_CYCLES / 2);
      hold  = 1 + $unsigned($random(seed)) % HOLD_MAX;
      pause = 1 + $unsigned($random(seed)) % STOP_MAX;
      stops[clock]++;

      #((lead - pause / 2) * REF_PERIOD);
      stop(clock, 1'b0);
      stopped = clock_names[clock];
      #((pause / 2) * REF_PERIOD + ($unsigned($random(seed)) % 4000) * 1ps);
      state_hits[dut.u_sequencer.state]++;
      state_names[dut.u_sequencer.state] = dut.u_sequencer.state.name();
      rst_n = 1'b0;

      #(hold * REF_PERIOD + ($unsigned($random(seed)) % 4000) * 1ps);
      rst_n = 1'b1;

      #((pause - pause / 2) * REF_PERIOD);
      stop(clock, 1'b1);
      stopped = "none";

      #((EPISODE_CYCLES - lead - hold - pause + pause / 2) * REF_PERIOD);
    end

    for (int index = 0; index < 16; index++)
      if (state_hits[index] != 0)
        $display("reset in %-8s %0d", state_names[index], state_hits[index]);
    for (int index = 1; index < 4; index++)
      $display("episodes with %s stopped = %0d", clock_names[index], stops[index]);
    $display("samples in reset = %0d", reset_samples);
    $display("samples with a clock stopped = %0d", stopped_samples);
    $display("samples = %0d", samples);
    $display("x_outputs = %0d", x_outputs);
    $display("reset_mismatches = %0d", reset_mismatches);
    if (reset_mismatches != 0) $fatal(1, "outputs away from their reset values while rst_n was low");
    $finish;
  end

  // ==========================================================================
  // Output checks
  // ==========================================================================

  logic ref_late;
  logic bus_late;
  logic div_late;
  logic rst_late;
  logic probe_tick = 1'b0;

  assign #(SAMPLE_DELAY) ref_late = clk_ref;
  assign #(SAMPLE_DELAY) bus_late = bus_clk;
  assign #(SAMPLE_DELAY) div_late = clk_div;
  assign #(SAMPLE_DELAY) rst_late = rst_n;

  always #(PROBE_PERIOD) probe_tick = ~probe_tick;

  task automatic report(input string name, input string value);
    x_outputs++;
    if (x_outputs <= MAX_REPORTS)
      $display("unknown output at %t (clock stopped: %s): %s = %s", $realtime, stopped, name, value);
  endtask

  task automatic mismatch(input string name, input string value);
    reset_mismatches++;
    if (reset_mismatches <= MAX_REPORTS)
      $display("output in reset at %t (clock stopped: %s): %s = %s", $realtime, stopped, name, value);
  endtask

  // Both edges of every clock and of rst_n, the same edges a few ps later
  // once the flops have taken their new values, and a free-running tick that
  // keeps sampling whichever clock is stopped.
  always @(clk_ref or bus_clk or clk_div or ref_late or bus_late or div_late or rst_late or probe_tick) begin
    if (armed) begin
      if (stopped != "none") stopped_samples++;
      if (!rst_late) begin
        reset_samples++;
        `LOW_IN_RESET(en_bias)
        `LOW_IN_RESET(en_ring)
        `LOW_IN_RESET(en_gm)
        `LOW_IN_RESET(en_pfd)
        `LOW_IN_RESET(en_cp)
        `LOW_IN_RESET(en_out)
        `LOW_IN_RESET(preset)
        `LOW_IN_RESET(lock)
        `LOW_IN_RESET(lol)
        `LOW_IN_RESET(ref_lost)
        `LOW_IN_RESET(read_data)
      end
      `PROBE(band)
      `PROBE(s)
      `PROBE(en_bias)
      `PROBE(en_ring)
      `PROBE(en_gm)
      `PROBE(en_pfd)
      `PROBE(en_cp)
      `PROBE(en_out)
      `PROBE(preset)
      `PROBE(gm)
      `PROBE(win)
      `PROBE(lock)
      `PROBE(lol)
      `PROBE(ref_lost)
      `PROBE(read_data)
    end
  end

endmodule
