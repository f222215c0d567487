// ===========================================================================
// regs.sv                          Register block on bus_clk
// ===========================================================================

module regs #(
    parameter int CONFIG_WIDTH = 40,
    parameter int STATUS_WIDTH = 45
) (
    input  logic                    bus_clk,
    input  logic                    rst_n,
    input  logic [3:0]              address,
    input  logic                    write,
    input  logic [15:0]             write_data,
    output logic [15:0]             read_data,

    // to the reference domain through the handshake
    output logic [CONFIG_WIDTH-1:0] config_data,
    output logic                    config_load,
    input  logic                    config_ready,

    // from the reference domain through the handshake
    input  logic [STATUS_WIDTH-1:0] status_data,

    // divider domain
    input  logic                    lock,
    input  logic                    lol,
    input  logic                    ref_lost,
    output logic                    clear_lol_toggle,
    output logic                    clear_ref_lost_toggle
);

  // -------------------------------------------------------------------------
  // Map
  // -------------------------------------------------------------------------

  localparam logic [3:0] CTRL       = 4'd0;
  localparam logic [3:0] NDIV       = 4'd1;
  localparam logic [3:0] BAND       = 4'd2;
  localparam logic [3:0] STATUS     = 4'd3;
  localparam logic [3:0] EXCURSIONS = 4'd4;
  localparam logic [3:0] FREQ_ERROR = 4'd5;
  localparam logic [3:0] ST_WINDOW  = 4'd6;
  localparam logic [3:0] ST_LIMITS  = 4'd7;
  localparam logic [3:0] CLEAR      = 4'd8;
  localparam logic [3:0] LOOP       = 4'd9;

  // STATUS and CLEAR bits
  localparam int LOL_BIT        = 1;
  localparam int REF_LOST_BIT   = 2;
  localparam int WRONG_BAND_BIT = 3;
  localparam int BAD_N_BIT      = 5;

  logic       enable;
  logic       manual_band;
  logic       manual_loop;
  logic       resume;
  logic [5:0] n;
  logic [3:0] band_manual;
  logic [3:0] window_log2;
  logic [7:0] excursion_limit;
  logic [7:0] error_limit;
  logic [1:0] gm_manual;
  logic [1:0] win_manual;
  logic       bad_n;

  logic       dirty;
  logic       event_start;
  logic       event_ndiv;
  logic       event_selftest;
  logic       event_clear;
  logic       hit;
  logic       new_start;
  logic       new_ndiv;
  logic       new_selftest;
  logic       new_clear;
  logic       n_valid;

  logic [3:0]  band_used;
  logic [1:0]  gm_used;
  logic [1:0]  win_used;
  logic        wrong_band;
  logic        cal_fail;
  logic        tune_edge;
  logic        st_done;
  logic        st_pass;
  logic [15:0] excursions;
  logic [15:0] freq_error;

  logic lock_seen;
  logic lol_seen;
  logic ref_lost_seen;

  // -------------------------------------------------------------------------
  // Writes
  // -------------------------------------------------------------------------

  assign n_valid      = (write_data >= 16'd24) && (write_data <= 16'd32);
  assign new_start    = write && (address == CTRL) && write_data[1];
  assign new_selftest = write && (address == CTRL) && write_data[2];
  assign new_ndiv     = write && (address == NDIV) && n_valid;
  assign new_clear    = write && (address == CLEAR) && write_data[WRONG_BAND_BIT];
  assign hit          = write && ((address == CTRL) || new_ndiv || (address == BAND) ||
                                  (address == ST_WINDOW) || (address == ST_LIMITS) ||
                                  new_clear || (address == LOOP));

  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable                <= 1'b1;
      manual_band           <= 1'b0;
      manual_loop           <= 1'b0;
      resume                <= 1'b0;
      n                     <= 6'd32;
      band_manual           <= 4'd8;
      window_log2           <= 4'd10;
      excursion_limit       <= 8'd0;
      error_limit           <= 8'd0;
      gm_manual             <= 2'd1;
      win_manual            <= 2'd2;
      bad_n                 <= 1'b0;
      clear_lol_toggle      <= 1'b0;
      clear_ref_lost_toggle <= 1'b0;
    end else if (write) begin
      case (address)
        CTRL: begin
          enable      <= write_data[0];
          manual_band <= write_data[3];
          manual_loop <= write_data[4];
          resume      <= write_data[5];
        end
        NDIV: begin
          if (n_valid) n     <= write_data[5:0];
          else         bad_n <= 1'b1;
        end
        BAND:      band_manual <= write_data[3:0];
        ST_WINDOW: window_log2 <= write_data[3:0];
        ST_LIMITS: begin
          excursion_limit <= write_data[7:0];
          error_limit     <= write_data[15:8];
        end
        CLEAR: begin
          if (write_data[BAD_N_BIT])    bad_n                 <= 1'b0;
          if (write_data[LOL_BIT])      clear_lol_toggle      <= ~clear_lol_toggle;
          if (write_data[REF_LOST_BIT]) clear_ref_lost_toggle <= ~clear_ref_lost_toggle;
        end
        LOOP: begin
          gm_manual  <= write_data[1:0];
          win_manual <= write_data[3:2];
        end
        default: ;
      endcase
    end
  end

  // -------------------------------------------------------------------------
  // Transfer to the reference domain
  // -------------------------------------------------------------------------

  // Events ride with the register values and are cleared once loaded. A
  // write in the cycle of a load marks the set dirty again.
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      dirty          <= 1'b0;
      event_start    <= 1'b0;
      event_ndiv     <= 1'b0;
      event_selftest <= 1'b0;
      event_clear    <= 1'b0;
    end else if (dirty && config_ready) begin
      dirty          <= hit;
      event_start    <= new_start;
      event_ndiv     <= new_ndiv;
      event_selftest <= new_selftest;
      event_clear    <= new_clear;
    end else begin
      dirty          <= dirty | hit;
      event_start    <= event_start | new_start;
      event_ndiv     <= event_ndiv | new_ndiv;
      event_selftest <= event_selftest | new_selftest;
      event_clear    <= event_clear | new_clear;
    end
  end

  assign config_load = dirty;
  assign config_data = {event_clear, event_selftest, event_ndiv, event_start,
                        win_manual, gm_manual, error_limit, excursion_limit,
                        window_log2, band_manual, 4'(n - 6'd24),
                        resume, manual_loop, manual_band, enable};

  // -------------------------------------------------------------------------
  // Status
  // -------------------------------------------------------------------------

  assign {freq_error, excursions, st_pass, st_done, tune_edge, cal_fail,
          wrong_band, win_used, gm_used, band_used} = status_data;

  sync2 #(.WIDTH(3)) u_flags (
      .clk  (bus_clk),
      .rst_n(rst_n),
      .d    ({lock, lol, ref_lost}),
      .q    ({lock_seen, lol_seen, ref_lost_seen})
  );

  // -------------------------------------------------------------------------
  // Reads
  // -------------------------------------------------------------------------

  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CTRL:       read_data <= {10'd0, resume, manual_loop, manual_band, 2'd0, enable};
        NDIV:       read_data <= {10'd0, n};
        BAND:       read_data <= {12'd0, band_used};
        STATUS:     read_data <= {7'd0, st_pass, st_done, tune_edge, bad_n, cal_fail,
                                  wrong_band, ref_lost_seen, lol_seen, lock_seen};
        EXCURSIONS: read_data <= excursions;
        FREQ_ERROR: read_data <= freq_error;
        ST_WINDOW:  read_data <= {12'd0, window_log2};
        ST_LIMITS:  read_data <= {error_limit, excursion_limit};
        LOOP:       read_data <= {12'd0, win_used, gm_used};
        default:    read_data <= '0;
      endcase
    end
  end

endmodule
