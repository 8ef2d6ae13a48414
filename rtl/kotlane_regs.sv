// Register block, configuration handshake and reference-loss watchdog in the cfg_clk domain.
module kotlane_regs #(
  parameter logic [7:0] CTRL_INIT = 8'h01
) (
  input  logic        cfg_clk,
  input  logic        rst_n,
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]  cfg_wdata,   // bit 7 is spare in every register
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0]  cfg_rdata,

  // configuration handshake, word and restart held from each toggle to its acknowledge
  output logic [14:0] config_word,
  output logic        config_restart,
  output logic        config_req,
  input  logic        config_ack,

  // status from the control domain, already synchronised
  input  logic [1:0]  status_band,
  input  logic        status_lock,
  input  logic        status_fail,
  input  logic        status_fail_high,
  input  logic        status_margin_low,
  input  logic        lol_toggle,
  input  logic        ref_toggle,
  output logic        lock_mask
);

  localparam logic [1:0]  ADDR_CTRL      = 2'd0;
  localparam logic [1:0]  ADDR_STATUS    = 2'd1;
  localparam logic [1:0]  ADDR_LOCKCFG   = 2'd2;
  localparam logic [1:0]  ADDR_SEARCHCFG = 2'd3;
  localparam logic [8:0]  IDLE_LAST      = 9'd511;   // 512 cfg_clk cycles
  localparam logic [5:0]  STATUS_INIT    = {1'b0, CTRL_INIT[2] ? CTRL_INIT[4:3] : 2'd0, 3'b000};
  localparam logic [14:0] WORD_INIT      = {CTRL_INIT[0], CTRL_INIT[2], CTRL_INIT[4:3], CTRL_INIT[5],
                                            3'd3, 3'd2, 4'd4};   // L = 8, M = 4, W = 16

  logic        enable;
  logic        force_en;
  logic [1:0]  band_force;
  logic        preset;
  logic [2:0]  log2_lock;
  logic [2:0]  log2_loss;
  logic [3:0]  log2_window;
  logic [14:0] word;
  logic [14:0] word_next;

  logic        pending;
  logic        write_ctrl;
  logic        write_status;
  logic        write_lockcfg;
  logic        write_searchcfg;
  logic        restart_asked;
  logic        restart_written;
  logic        restart_held;
  logic        restart_pending;
  logic [5:0]  status_now;
  logic [5:0]  status_last;
  logic [5:0]  status_held;
  logic        lol;
  logic        lol_seen;
  logic        lol_event;
  logic        ref_seen;
  logic [8:0]  idle_count;
  logic        ref_lost;
  logic        ref_timeout;
  logic [7:0]  status_word;

  assign write_ctrl      = cfg_we && cfg_addr == ADDR_CTRL;
  assign write_status    = cfg_we && cfg_addr == ADDR_STATUS;
  assign write_lockcfg   = cfg_we && cfg_addr == ADDR_LOCKCFG;
  assign write_searchcfg = cfg_we && cfg_addr == ADDR_SEARCHCFG;
  assign restart_asked   = (write_ctrl && cfg_wdata[1]) || ref_timeout;
  assign pending         = config_req != config_ack;
  assign restart_pending = (pending && config_restart) || restart_held || restart_written;
  assign status_now      = {status_margin_low, status_band, status_fail_high, status_fail, status_lock};
  assign lol_event       = lol_toggle != lol_seen;
  assign ref_timeout     = ref_toggle == ref_seen && idle_count == IDLE_LAST && !ref_lost;

  // CONFIGURATION
  assign word = {enable, force_en, band_force, preset, log2_lock, log2_loss, log2_window};

  assign word_next = {write_ctrl ? {cfg_wdata[0], cfg_wdata[2], cfg_wdata[4:3], cfg_wdata[5]} : word[14:10],
                      write_lockcfg ? {cfg_wdata[2:0], cfg_wdata[5:3]} : word[9:4],
                      write_searchcfg ? cfg_wdata[3:0] : word[3:0]};

  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n)
      {enable, force_en, band_force, preset, log2_lock, log2_loss, log2_window} <= WORD_INIT;
    else
      {enable, force_en, band_force, preset, log2_lock, log2_loss, log2_window} <= word_next;
  end

  // CONFIGURATION HANDSHAKE
  // The word and the restart go out together on one toggle and stay put until it is
  // acknowledged, so the control domain never takes a restart without its fields or a mix
  // of two writes. A write or a reference-loss timeout that comes while a toggle is in
  // flight is sent with the next one, because toggling at once would cancel the first.
  // A write is sent one cycle after it lands in the fields, because the bus decode and the
  // word's compare in one cycle missed setup at 200 MHz on the slow corner.
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n)
      restart_written <= 1'b0;
    else
      restart_written <= restart_asked;
  end

  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      config_word    <= WORD_INIT;
      config_restart <= 1'b0;
      config_req     <= 1'b0;
      restart_held   <= 1'b0;
    end else if (!pending && (restart_written || restart_held || word != config_word)) begin
      config_word    <= word;
      config_restart <= restart_written || restart_held;
      config_req     <= !config_req;
      restart_held   <= 1'b0;
    end else if (restart_written) begin
      restart_held <= 1'b1;
    end
  end

  // STATUS
  // A multi-bit status word is taken only when two successive samples agree, so a read
  // never mixes old and new bits of one change.
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      status_last <= STATUS_INIT;
      status_held <= STATUS_INIT;
      lol_seen    <= 1'b0;
      lol         <= 1'b0;
    end else begin
      status_last <= status_now;
      if (status_now == status_last)
        status_held <= status_now;
      lol_seen <= lol_toggle;
      if (lol_event)
        lol <= 1'b1;
      else if (write_status && cfg_wdata[6])
        lol <= 1'b0;
    end
  end

  // REFERENCE LOSS
  // The mask holds the lock pin low from the timeout until the restart it requested has
  // been taken, so a stale lock from before the outage never shows.
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_seen   <= 1'b0;
      idle_count <= '0;
      ref_lost   <= 1'b0;
      lock_mask  <= 1'b0;
    end else begin
      if (ref_toggle != ref_seen) begin
        ref_seen   <= ref_toggle;
        idle_count <= '0;
        ref_lost   <= 1'b0;
      end else if (idle_count == IDLE_LAST) begin
        ref_lost <= 1'b1;
      end else begin
        idle_count <= idle_count + 9'd1;
      end

      if (ref_timeout)
        lock_mask <= 1'b1;
      else if (!ref_lost && !restart_pending)
        lock_mask <= 1'b0;
    end
  end

  // READ
  assign status_word = {status_held[5] && !lock_mask, lol, ref_lost, status_held[4:1],
                        status_held[0] && !lock_mask};

  always_comb begin
    case (cfg_addr)
      ADDR_CTRL:      cfg_rdata = {2'b00, preset, band_force, force_en, restart_pending, enable};
      ADDR_STATUS:    cfg_rdata = status_word;
      ADDR_LOCKCFG:   cfg_rdata = {2'b00, log2_loss, log2_lock};
      ADDR_SEARCHCFG: cfg_rdata = {4'b0000, log2_window};
      default:        cfg_rdata = 8'h00;
    endcase
  end

endmodule
