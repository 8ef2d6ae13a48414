// Register block and reference-loss watchdog in the cfg_clk domain.
module kotlane_regs #(
  parameter logic [7:0] CTRL_INIT = 8'h01
) (
  input  logic       cfg_clk,
  input  logic       rst_n,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] cfg_wdata,   // bit 7 is spare in every register
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] cfg_rdata,

  // configuration, quasi-static
  output logic       enable,
  output logic       force_en,
  output logic [1:0] band_force,
  output logic       preset,
  output logic [2:0] log2_lock,
  output logic [2:0] log2_loss,
  output logic [3:0] log2_window,

  // handshakes and status from the control domain, already synchronised
  output logic       restart_req,
  input  logic       restart_ack,
  input  logic [1:0] status_band,
  input  logic       status_lock,
  input  logic       status_fail,
  input  logic       status_fail_high,
  input  logic       lol_toggle,
  input  logic       ref_toggle,
  output logic       lock_mask
);

  localparam logic [1:0] ADDR_CTRL      = 2'd0;
  localparam logic [1:0] ADDR_STATUS    = 2'd1;
  localparam logic [1:0] ADDR_LOCKCFG   = 2'd2;
  localparam logic [1:0] ADDR_SEARCHCFG = 2'd3;
  localparam logic [8:0] IDLE_LAST      = 9'd511;   // 512 cfg_clk cycles
  localparam logic [4:0] STATUS_INIT    = {CTRL_INIT[2] ? CTRL_INIT[4:3] : 2'd0, 3'b000};

  logic       pending;
  logic       write_ctrl;
  logic       write_status;
  logic       restart_asked;
  logic       restart_held;
  logic [4:0] status_now;
  logic [4:0] status_last;
  logic [4:0] status_held;
  logic       lol;
  logic       lol_seen;
  logic       lol_event;
  logic       ref_seen;
  logic [8:0] idle_count;
  logic       ref_lost;
  logic       ref_timeout;
  logic [7:0] status_word;

  assign pending       = restart_req != restart_ack;
  assign write_ctrl    = cfg_we && cfg_addr == ADDR_CTRL;
  assign write_status  = cfg_we && cfg_addr == ADDR_STATUS;
  assign restart_asked = (write_ctrl && cfg_wdata[1]) || ref_timeout;
  assign status_now    = {status_band, status_fail_high, status_fail, status_lock};
  assign lol_event     = lol_toggle != lol_seen;
  assign ref_timeout   = ref_toggle == ref_seen && idle_count == IDLE_LAST && !ref_lost;

  // CONFIGURATION
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= CTRL_INIT[0];
      force_en    <= CTRL_INIT[2];
      band_force  <= CTRL_INIT[4:3];
      preset      <= CTRL_INIT[5];
      log2_lock   <= 3'd3;
      log2_loss   <= 3'd2;
      log2_window <= 4'd4;
    end else if (cfg_we) begin
      case (cfg_addr)
        ADDR_CTRL: begin
          enable     <= cfg_wdata[0];
          force_en   <= cfg_wdata[2];
          band_force <= cfg_wdata[4:3];
          preset     <= cfg_wdata[5];
        end
        ADDR_LOCKCFG: begin
          log2_lock <= cfg_wdata[2:0];
          log2_loss <= cfg_wdata[5:3];
        end
        ADDR_SEARCHCFG:
          log2_window <= cfg_wdata[3:0];
        default: ;
      endcase
    end
  end

  // RESTART REQUEST
  // A request that comes while one is in flight is held and sent after the acknowledge,
  // because toggling at once would cancel the first, and the control domain may already
  // have taken it.
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      restart_req  <= 1'b0;
      restart_held <= 1'b0;
    end else if (!pending && (restart_asked || restart_held)) begin
      restart_req  <= !restart_req;
      restart_held <= 1'b0;
    end else if (restart_asked) begin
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
      else if (!ref_lost && !pending && !restart_held)
        lock_mask <= 1'b0;
    end
  end

  // READ
  assign status_word = {1'b0, lol, ref_lost, status_held[4:1], status_held[0] && !lock_mask};

  always_comb begin
    case (cfg_addr)
      ADDR_CTRL:      cfg_rdata = {2'b00, preset, band_force, force_en, pending || restart_held, enable};
      ADDR_STATUS:    cfg_rdata = status_word;
      ADDR_LOCKCFG:   cfg_rdata = {2'b00, log2_loss, log2_lock};
      ADDR_SEARCHCFG: cfg_rdata = {4'b0000, log2_window};
      default:        cfg_rdata = 8'h00;
    endcase
  end

endmodule
