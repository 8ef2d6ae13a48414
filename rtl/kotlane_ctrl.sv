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
  localparam logic [5:0]  STATUS_INIT = {1'b0, CTRL_INIT[2] ? CTRL_INIT[4:3] : 2'd0, 3'b000};

  logic        rst_ctl_n;
  logic        rst_cfg_n;

  logic [6:0]  flags;
  logic        early_sync, late_sync, order_ok_sync, vc_low_sync, vc_high_sync, vc_in_low_sync;
  logic        vc_in_high_sync;

  logic [14:0] config_word;
  logic        config_restart, config_req, config_req_ctl, config_ack, config_ack_cfg, config_take;
  logic [14:0] fields_ctl;
  logic        enable, force_en, preset;
  logic [1:0]  band_force;
  logic [2:0]  log2_lock, log2_loss;
  logic [3:0]  log2_window;
  logic        restart;

  logic        ref_toggle, ref_toggle_cfg;
  logic [3:0]  ref_count;
  logic        lol_toggle, lol_toggle_cfg;
  logic        lock_ctl, fail_high, margin_low, lock_mask;
  logic [5:0]  status_cfg;

  logic        trial, kept, waiting, locked, fallback;
  logic        slower, inner_low, above_range, back, keep, found, lost;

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
  // The word is taken whole when its toggle arrives, and the restart that came with it acts
  // on the next edge, when the new fields are already in place. While the register domain
  // is in reset no toggle arrives, so the reset values hold also in a two-state
  // co-simulation that never clocks that domain.
  sync u_config_req (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(config_req), .q(config_req_ctl));
  sync u_config_ack (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(config_ack), .q(config_ack_cfg));
  assign config_take = config_req_ctl != config_ack;

  // CONTROL-DOMAIN REGISTERS
  // ref_toggle flips every 16 control cycles for the watchdog, lol_toggle once a loss of lock.
  always_ff @(posedge clk_ctl or negedge rst_ctl_n) begin
    if (!rst_ctl_n) begin
      fields_ctl <= FIELDS_INIT;
      restart    <= 1'b0;
      config_ack <= 1'b0;
      ref_count  <= '0;
      ref_toggle <= 1'b0;
      lol_toggle <= 1'b0;
    end else begin
      if (config_take)
        fields_ctl <= config_word;
      restart    <= config_take && config_restart;
      config_ack <= config_req_ctl;
      ref_count  <= ref_count + 4'd1;
      if (ref_count == 4'd15)
        ref_toggle <= !ref_toggle;
      if (lost)
        lol_toggle <= !lol_toggle;
    end
  end
  assign {enable, force_en, band_force, preset, log2_lock, log2_loss, log2_window} = fields_ctl;

  // One-sided margin, reported while locked with vc outside the inner pair
  assign margin_low = lock_ctl && (vc_in_low_sync || vc_in_high_sync);

  // STATUS INTO CFG_CLK
  sync #(.WIDTH(6), .INIT(STATUS_INIT)) u_status (
    .clk(cfg_clk), .rst_n(rst_cfg_n), .d({margin_low, band, fail_high, fail, lock_ctl}),
    .q(status_cfg)
  );
  sync u_lol (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(lol_toggle), .q(lol_toggle_cfg));
  sync u_ref (.clk(cfg_clk), .rst_n(rst_cfg_n), .d(ref_toggle), .q(ref_toggle_cfg));

  // CONTROL DOMAIN
  start_ctrl #(.CTRL_INIT(CTRL_INIT)) u_start (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .enable, .force_en, .band_force, .preset, .restart,
    .slower, .inner_low, .above_range, .back, .keep, .found, .lost, .vc_low(vc_low_sync),
    .trial, .kept, .waiting, .locked, .fallback,
    .band, .park, .pd_en, .lock(lock_ctl), .fail, .fail_high
  );

  band_search u_search (
    .clk(clk_ctl), .rst_n(rst_ctl_n),
    .trial, .kept, .band, .log2_window, .fallback,
    .vc_low(vc_low_sync), .vc_high(vc_high_sync), .vc_in_low(vc_in_low_sync),
    .vc_in_high(vc_in_high_sync),
    .slower, .inner_low, .above_range, .back, .keep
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
    .config_word, .config_restart, .config_req, .config_ack(config_ack_cfg),
    .status_band(status_cfg[4:3]), .status_fail_high(status_cfg[2]), .status_fail(status_cfg[1]),
    .status_lock(status_cfg[0]), .status_margin_low(status_cfg[5]),
    .lol_toggle(lol_toggle_cfg), .ref_toggle(ref_toggle_cfg), .lock_mask
  );

  // The mask is a cfg_clk register, so the pin drops on a reference loss without clk_ctl.
  assign lock = lock_ctl && !lock_mask;

endmodule
