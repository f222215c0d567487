// ===========================================================================
// censa_ctrl.sv                    CENSA control logic top level
// ===========================================================================

module censa_ctrl (
    input  logic        rst_n,

    // reference domain
    input  logic        clk_ref,
    input  logic        up,
    input  logic        dn,
    input  logic        win_hi,
    input  logic        win_lo,
    input  logic        tune_hi,
    input  logic        tune_lo,
    output logic [3:0]  band,
    output logic [3:0]  s,
    output logic        en_bias,
    output logic        en_ring,
    output logic        en_gm,
    output logic        en_pfd,
    output logic        en_cp,
    output logic        en_out,
    output logic        preset,
    output logic [1:0]  gm,
    output logic [1:0]  win,

    // divider domain
    input  logic        clk_div,
    output logic        lock,
    output logic        lol,
    output logic        ref_lost,

    // register port
    input  logic        bus_clk,
    input  logic [3:0]  address,
    input  logic        write,
    input  logic [15:0] write_data,
    output logic [15:0] read_data
);

  localparam int CONFIG_WIDTH = 40;
  localparam int STATUS_WIDTH = 45;

  // enable on, no resume, N = 32, band 8, self-test over 2^10 periods, loop code 1 and 2
  localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET =
      {4'b0000, 2'd2, 2'd1, 8'd0, 8'd0, 4'd10, 4'd8, 4'd8, 1'b0, 1'b0, 1'b0, 1'b1};

  logic ref_rst_n;
  logic div_rst_n;
  logic bus_rst_n;

  // configuration in the reference domain
  logic [CONFIG_WIDTH-1:0] config_bus;
  logic [CONFIG_WIDTH-1:0] config_ref;
  logic                    config_load;
  logic                    config_ready;
  logic                    config_update;
  logic                    enable;
  logic                    manual_band;
  logic                    manual_loop;
  logic                    resume;
  logic [3:0]              s_config;
  logic [3:0]              band_manual;
  logic [3:0]              window_log2;
  logic [7:0]              excursion_limit;
  logic [7:0]              error_limit;
  logic [1:0]              gm_manual;
  logic [1:0]              win_manual;
  logic                    event_start;
  logic                    event_ndiv;
  logic                    event_selftest;
  logic                    event_clear;

  // status towards the bus
  logic [STATUS_WIDTH-1:0] status_ref;
  logic [STATUS_WIDTH-1:0] status_bus;
  logic                    status_ready;
  logic                    status_update;

  // reference domain
  logic        win_hi_seen;
  logic        win_lo_seen;
  logic        tune_hi_seen;
  logic        tune_lo_seen;
  logic        up_seen;
  logic        dn_seen;
  logic [7:0]  count;
  logic        restart;
  logic [3:0]  search_band;
  logic        search_done;
  logic        search_fail;
  logic        search_start;
  logic        search_abort;
  logic        settled;
  logic        up_dominant;
  logic        balance;
  logic        helper_on;
  logic        helper_restart;
  logic        locked;
  logic        loss_window;
  logic        loss_count;
  logic        count_error;
  logic        ref_missing;
  logic        monitor_active;
  logic        recovering;
  logic        cal_fail;
  logic        in_lock;
  logic        new_calibration;
  logic [1:0]  gm_table;
  logic [1:0]  win_table;
  logic        wrong_band;
  logic        tune_edge;
  logic [15:0] excursions;
  logic [15:0] freq_error;
  logic        st_done;
  logic        st_pass;
  logic        clear_lol_toggle;
  logic        clear_ref_lost_toggle;

  // ==========================================================================
  // Resets
  // ==========================================================================

  reset_sync u_ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync u_div_reset (.clk(clk_div), .rst_n(rst_n), .rst_n_sync(div_rst_n));
  reset_sync u_bus_reset (.clk(bus_clk), .rst_n(rst_n), .rst_n_sync(bus_rst_n));

  // ==========================================================================
  // Register block and crossings
  // ==========================================================================

  regs #(
      .CONFIG_WIDTH(CONFIG_WIDTH),
      .STATUS_WIDTH(STATUS_WIDTH)
  ) u_regs (
      .bus_clk              (bus_clk),
      .rst_n                (bus_rst_n),
      .address              (address),
      .write                (write),
      .write_data           (write_data),
      .read_data            (read_data),
      .config_data          (config_bus),
      .config_load          (config_load),
      .config_ready         (config_ready),
      .status_data          (status_bus),
      .lock                 (lock),
      .lol                  (lol),
      .ref_lost             (ref_lost),
      .clear_lol_toggle     (clear_lol_toggle),
      .clear_ref_lost_toggle(clear_ref_lost_toggle)
  );

  cdc_bundle #(
      .WIDTH      (CONFIG_WIDTH),
      .RESET_VALUE(CONFIG_RESET)
  ) u_config (
      .src_clk   (bus_clk),
      .src_rst_n (bus_rst_n),
      .src_data  (config_bus),
      .src_load  (config_load),
      .src_ready (config_ready),
      .dst_clk   (clk_ref),
      .dst_rst_n (ref_rst_n),
      .dst_data  (config_ref),
      .dst_update(config_update)
  );

  // events are valid only in the cycle of an update
  assign {event_clear, event_selftest, event_ndiv, event_start,
          win_manual, gm_manual, error_limit, excursion_limit,
          window_log2, band_manual, s_config,
          resume, manual_loop, manual_band, enable} = config_ref;

  assign status_ref = {freq_error, excursions, st_pass, st_done, tune_edge, cal_fail,
                       wrong_band, win, gm, band};

  cdc_bundle #(.WIDTH(STATUS_WIDTH)) u_status (
      .src_clk   (clk_ref),
      .src_rst_n (ref_rst_n),
      .src_data  (status_ref),
      .src_load  (1'b1),
      .src_ready (status_ready),
      .dst_clk   (bus_clk),
      .dst_rst_n (bus_rst_n),
      .dst_data  (status_bus),
      .dst_update(status_update)
  );

  // ==========================================================================
  // Inputs from the analog top
  // ==========================================================================

  // The comparators hold their result from shortly after cmp_clk until the
  // next decision, so the rising edge of clk_ref takes a settled value.
  sync2 #(.WIDTH(4)) u_comparators (
      .clk  (clk_ref),
      .rst_n(ref_rst_n),
      .d    ({win_hi, win_lo, tune_hi, tune_lo}),
      .q    ({win_hi_seen, win_lo_seen, tune_hi_seen, tune_lo_seen})
  );

  pulse_catch u_up (.clk_ref(clk_ref), .rst_n(ref_rst_n), .pulse(up), .seen(up_seen));
  pulse_catch u_dn (.clk_ref(clk_ref), .rst_n(ref_rst_n), .pulse(dn), .seen(dn_seen));

  divider_count u_count (
      .clk_div  (clk_div),
      .div_rst_n(div_rst_n),
      .clk_ref  (clk_ref),
      .ref_rst_n(ref_rst_n),
      .count    (count)
  );

  // ==========================================================================
  // Calibration and lock
  // ==========================================================================

  assign restart = config_update && (event_start || event_ndiv);

  sequencer u_sequencer (
      .clk            (clk_ref),
      .rst_n          (ref_rst_n),
      .enable         (enable),
      .restart        (restart),
      .manual_band    (manual_band),
      .resume         (resume),
      .band_manual    (band_manual),
      .ref_missing    (ref_missing),
      .search_band    (search_band),
      .search_done    (search_done),
      .search_fail    (search_fail),
      .search_start   (search_start),
      .search_abort   (search_abort),
      .settled        (settled),
      .up_dominant    (up_dominant),
      .balance        (balance),
      .helper_on      (helper_on),
      .helper_restart (helper_restart),
      .tune_hi        (tune_hi_seen),
      .tune_lo        (tune_lo_seen),
      .locked         (locked),
      .loss_window    (loss_window),
      .count_error    (count_error),
      .band           (band),
      .en_bias        (en_bias),
      .en_ring        (en_ring),
      .en_gm          (en_gm),
      .en_out         (en_out),
      .preset         (preset),
      .monitor_active (monitor_active),
      .recovering     (recovering),
      .cal_fail       (cal_fail),
      .in_lock        (in_lock),
      .new_calibration(new_calibration)
  );

  band_search u_search (
      .clk   (clk_ref),
      .rst_n (ref_rst_n),
      .start (search_start),
      .abort (search_abort),
      .count (count),
      .band  (search_band),
      .done  (search_done),
      .fail  (search_fail)
  );

  handover u_handover (
      .clk        (clk_ref),
      .rst_n      (ref_rst_n),
      .helper_on  (helper_on),
      .restart    (helper_restart),
      .up_seen    (up_seen),
      .dn_seen    (dn_seen),
      .win_hi     (win_hi_seen),
      .win_lo     (win_lo_seen),
      .en_pfd     (en_pfd),
      .en_cp      (en_cp),
      .settled    (settled),
      .up_dominant(up_dominant),
      .balance    (balance)
  );

  lock_monitor u_monitor (
      .clk_ref              (clk_ref),
      .ref_rst_n            (ref_rst_n),
      .disabled             (!enable || !en_ring),
      .active               (monitor_active),
      .recovering           (recovering),
      .win_hi               (win_hi_seen),
      .win_lo               (win_lo_seen),
      .count                (count),
      .locked               (locked),
      .loss_window          (loss_window),
      .loss_count           (loss_count),
      .count_error          (count_error),
      .ref_missing_seen     (ref_missing),
      .clk_div              (clk_div),
      .div_rst_n            (div_rst_n),
      .clear_lol_toggle     (clear_lol_toggle),
      .clear_ref_lost_toggle(clear_ref_lost_toggle),
      .lock                 (lock),
      .lol                  (lol),
      .ref_lost             (ref_lost)
  );

  selftest u_selftest (
      .clk            (clk_ref),
      .rst_n          (ref_rst_n),
      .start          (config_update && event_selftest),
      .clear          (restart || new_calibration),
      .window_log2    (window_log2),
      .excursion_limit(excursion_limit),
      .error_limit    (error_limit),
      .win_hi         (win_hi_seen),
      .win_lo         (win_lo_seen),
      .count          (count),
      .excursions     (excursions),
      .freq_error     (freq_error),
      .done           (st_done),
      .pass           (st_pass)
  );

  // ==========================================================================
  // Divide word, loop setting and flags
  // ==========================================================================

  loop_table u_table (
      .s   (s),
      .band(band),
      .gm  (gm_table),
      .win (win_table)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      s          <= 4'd8;
      gm         <= 2'd1;
      win        <= 2'd2;
      wrong_band <= 1'b0;
      tune_edge  <= 1'b0;
    end else begin
      s   <= s_config;
      gm  <= manual_loop ? gm_manual  : gm_table;
      win <= manual_loop ? win_manual : win_table;

      if (loss_count)                                     wrong_band <= 1'b1;
      else if (config_update && event_clear)              wrong_band <= 1'b0;

      tune_edge <= in_lock && (tune_hi_seen || tune_lo_seen);
    end
  end

endmodule
