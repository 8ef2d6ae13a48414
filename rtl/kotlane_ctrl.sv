// Control logic of the kotlane delay-locked loop.
module kotlane_ctrl #(
  parameter logic [7:0] CTRL_INIT = 8'h01
) (
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       early,
  input  logic       late,
  input  logic       order_ok,
  input  logic       vc_low,
  input  logic       vc_high,
  input  logic       vc_in_low,
  input  logic       vc_in_high,
  output logic [1:0] band,
  output logic       park,
  output logic       pd_en,
  output logic       lock,
  output logic       fail,
  input  logic       cfg_clk,
  input  logic       cfg_we,
  input  logic [1:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata
);

  // Reset values of the fields that cross into clk_ctl (L = 8, M = 4, W = 16)
  localparam logic [14:0] FIELDS_INIT = {CTRL_INIT[0], CTRL_INIT[2], CTRL_INIT[4:3], CTRL_INIT[5],
                                         3'd3, 3'd2, 4'd4};
  localparam logic [4:0]  STATUS_INIT = {CTRL_INIT[2] ? CTRL_INIT[4:3] : 2'd0, 3'b000};

  logic        rst_ctl_n;
  logic        rst_cfg_n;

  logic [6:0]  flags;
  logic        early_sync, late_sync, order_ok_sync, vc_low_sync, vc_high_sync, vc_in_low_sync;
  logic        vc_in_high_sync;

  logic [14:0] fields_cfg;
  logic [14:0] fields_sent;
  logic [14:0] fields_ctl;
  logic        enable, force_en, preset;
  logic [1:0]  band_force;
  logic [2:0]  log2_lock, log2_loss;
  logic [3:0]  log2_window;

  logic        restart_req, restart_req_ctl, restart_ack, restart_ack_cfg, restart;
  logic        ref_toggle, ref_toggle_cfg;
  logic [3:0]  ref_count;
  logic        lol_toggle, lol_toggle_cfg;
  logic        lock_ctl, fail_high, lock_mask;
  logic [4:0]  status_cfg;

  logic        trial, kept, waiting, locked;
  logic        slower, above_range, keep, found, lost;

  // RESET SYNCHRONISERS
  sync u_rst_ctl (.clk(clk_ctl), .rst_n(rst_n), .d(1'b1), .q(rst_ctl_n));
  sync u_rst_cfg (.clk(cfg_clk), .rst_n(rst_n), .d(1'b1), .q(rst_cfg_n));

  // ANALOG FLAGS INTO CLK_CTL
  sync #(.WIDTH(7)) u_flags (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .d({early, late, order_ok, vc_low, vc_high, vc_in_low, vc_in_high}),
    .q(flags)
  );
  assign {early_sync, late_sync, order_ok_sync, vc_low_sync, vc_high_sync, vc_in_low_sync,
          vc_in_high_sync} = flags;

  // CONFIGURATION INTO CLK_CTL
  // The reset values pass straight while the register domain is in reset. In hardware the
  // registers hold them then anyway, but a two-state co-simulation with cfg_clk stopped never
  // resets that domain, and CTRL_INIT must still act there.
  assign fields_sent = rst_cfg_n ? fields_cfg : FIELDS_INIT;

  sync #(.WIDTH(15), .INIT(FIELDS_INIT)) u_fields (
    .clk(clk_ctl), .rst_n(rst_ctl_n), .d(fields_sent), .q(fields_ctl)
  );
  assign {enable, force_en, band_force, preset, log2_lock, log2_loss, log2_window} = fields_ctl;

  // RESTART HANDSHAKE
  sync u_restart_req (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(restart_req), .q(restart_req_ctl));
  sync u_restart_ack (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(restart_ack), .q(restart_ack_cfg));
  assign restart = restart_req_ctl != restart_ack;

  // CONTROL-DOMAIN TOGGLES
  // ref_toggle flips every 16 control cycles for the watchdog, lol_toggle once a loss of lock.
  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      restart_ack <= 1'b0;
      ref_count   <= '0;
      ref_toggle  <= 1'b0;
      lol_toggle  <= 1'b0;
    end else begin
      restart_ack <= restart_req_ctl;
      ref_count   <= ref_count + 4'd1;
      if (ref_count == 4'd15)
        ref_toggle <= !ref_toggle;
      if (lost)
        lol_toggle <= !lol_toggle;
    end
  end

  // STATUS INTO CFG_CLK
  sync #(.WIDTH(5), .INIT(STATUS_INIT)) u_status (
    .clk(cfg_clk), .rst_n(rst_cfg_n), .d({band, fail_high, fail, lock_ctl}), .q(status_cfg)
  );
  sync u_lol (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(lol_toggle), .q(lol_toggle_cfg));
  sync u_ref (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(ref_toggle), .q(ref_toggle_cfg));

  // CONTROL DOMAIN
  start_ctrl #(.CTRL_INIT(CTRL_INIT)) u_start (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .enable, .force_en, .band_force, .preset, .restart,
    .slower, .above_range, .keep, .found, .lost,
    .trial, .kept, .waiting, .locked,
    .band, .park, .pd_en, .lock(lock_ctl), .fail, .fail_high
  );

  band_search u_search (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .trial, .kept, .band, .log2_window,
    .vc_low(vc_low_sync), .vc_high(vc_high_sync), .vc_in_low(vc_in_low_sync),
    .vc_in_high(vc_in_high_sync),
    .slower, .above_range, .keep
  );

  lock_detect u_lock (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .waiting, .locked, .log2_lock, .log2_loss,
    .early(early_sync), .late(late_sync), .order_ok(order_ok_sync),
    .vc_low(vc_low_sync), .vc_high(vc_high_sync),
    .found, .lost
  );

  // REGISTER DOMAIN
  kotlane_regs #(.CTRL_INIT(CTRL_INIT)) u_regs (
    .cfg_clk, .rst_n(rst_cfg_n), .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata,
    .enable(fields_cfg[14]), .force_en(fields_cfg[13]), .band_force(fields_cfg[12:11]),
    .preset(fields_cfg[10]), .log2_lock(fields_cfg[9:7]), .log2_loss(fields_cfg[6:4]),
    .log2_window(fields_cfg[3:0]),
    .restart_req, .restart_ack(restart_ack_cfg),
    .status_band(status_cfg[4:3]), .status_fail_high(status_cfg[2]), .status_fail(status_cfg[1]),
    .status_lock(status_cfg[0]), .lol_toggle(lol_toggle_cfg), .ref_toggle(ref_toggle_cfg),
    .lock_mask
  );

  // The mask is a cfg_clk register, so the pin drops on a reference loss without clk_ctl.
  assign lock = lock_ctl && !lock_mask;

endmodule
