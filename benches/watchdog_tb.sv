// Reference-loss watchdog of kotlane_ctrl on a stand-in for the loop, in Icarus.
`timescale 1ns / 1ps

module watchdog_tb;

  // LIMITS
  localparam real REF_MHZ = 600.0;        // clk_ctl runs at the reference over 8
  localparam int  WATCH_CYCLES = 640;     // cfg_clk cycles watched running and stopped
  localparam int  WATCHDOG = 512;         // cfg_clk cycles of the reference-loss timeout
  localparam int  WATCHDOG_SLACK = 4;     // status synchroniser and mask register
  localparam int  LOCK_LIMIT = 200;       // control cycles from release to lock
  localparam int  RESTART_LIMIT = 8;      // control cycles from the returning clock to park
  localparam int  FALL_CYCLES = 3;        // vc above the high trip after release

  localparam logic [1:0] CTRL   = 2'd0;
  localparam logic [1:0] STATUS = 2'd1;

  // CLOCKS
  real ctl_half = 4000.0 / REF_MHZ;
  real cfg_half = 50.0;
  logic clk_ctl = 1'b0;
  logic cfg_clk = 1'b0;
  logic ctl_running = 1'b1;

  always begin
    #(ctl_half);
    if (ctl_running || clk_ctl)
      clk_ctl = !clk_ctl;
  end

  always #(cfg_half) cfg_clk = !cfg_clk;

  // DEVICE UNDER TEST
  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       order_ok = 1'b1;
  logic       vc_low = 1'b0;
  logic       vc_high = 1'b1;
  logic       vc_in_low = 1'b0;
  logic       vc_in_high = 1'b1;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = STATUS;
  logic [7:0] cfg_wdata = 8'h00;
  logic [1:0] band;
  logic       park, pd_en, lock, fail;
  logic [7:0] cfg_rdata;

  kotlane_ctrl dut (
    .clk_ctl, .rst_n, .early, .late, .order_ok, .vc_low, .vc_high, .vc_in_low, .vc_in_high,
    .band, .park, .pd_en, .lock, .fail,
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata
  );

  // LOOP STAND-IN
  // vc falls from above the high trip to the middle of the window a few cycles after
  // release, and the detector reads no error, so band 0 is kept and locks.
  int released = 0;

  always @(posedge clk_ctl) begin
    released = park ? 0 : released + 1;
    #(1.0);
    vc_high    = released <= FALL_CYCLES;
    vc_in_high = released <= FALL_CYCLES;
  end

  // VERDICT
  string name;
  string reason = "";

  task automatic check(input bit ok, input string text);
    if (!ok && reason == "")
      reason = text;
  endtask

  task automatic note(input string key, input int value);
    $display("case %s %s = %0d", name, key, value);
  endtask

  // BUS
  task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr = address;
    #(1.0);
    data = cfg_rdata;
    @(negedge cfg_clk);
    cfg_addr = STATUS;
  endtask

  // STEPS
  task automatic wait_lock(output int cycles);
    cycles = 0;
    while (!lock && cycles < LOCK_LIMIT) begin
      @(posedge clk_ctl);
      cycles++;
    end
  endtask

  // STATUS is sampled on every falling cfg_clk edge while the bus rests on it.
  task automatic watch(input int cycles, output int lock_low, output int ref_lost, output int lol);
    lock_low = 0;
    ref_lost = 0;
    lol = 0;
    repeat (cycles) begin
      @(negedge cfg_clk);
      #(1.0);
      lock_low += !lock;
      ref_lost += cfg_rdata[5];
      lol      += cfg_rdata[6];
    end
  endtask

  task automatic running();
    int lock_low, ref_lost, lol;
    watch(WATCH_CYCLES, lock_low, ref_lost, lol);
    note("lock_low_cfg_cycles", lock_low);
    note("ref_lost_cfg_cycles", ref_lost);
    check(lock_low == 0, $sformatf("lock pin low for %0d cfg_clk cycles with the reference running", lock_low));
    check(ref_lost == 0, $sformatf("ref_lost read in %0d cfg_clk cycles with the reference running", ref_lost));
    check(lol == 0, "lol set with the reference running");
  endtask

  task automatic stopped();
    int cycles;
    int lock_low, ref_lost, lol;
    logic [7:0] data;

    @(negedge clk_ctl);
    ctl_running = 1'b0;
    cycles = 0;
    while (lock && cycles < 2 * WATCHDOG) begin
      @(posedge cfg_clk);
      cycles++;
    end
    #(1.0);
    note("unlock_cfg_cycles", cycles);
    check(!lock, $sformatf("lock still set %0d cfg_clk cycles after the reference stopped", cycles));
    check(cycles <= WATCHDOG + WATCHDOG_SLACK,
          $sformatf("lock cleared %0d cfg_clk cycles after the reference stopped (at most %0d)",
                    cycles, WATCHDOG + WATCHDOG_SLACK));
    read_reg(STATUS, data);
    check(data[5] && !data[0], $sformatf("STATUS %h after the timeout (ref_lost without lock expected)", data));

    // The restart that the timeout asked for must wait for the reference.
    watch(WATCH_CYCLES - cycles, lock_low, ref_lost, lol);
    check(lock_low == WATCH_CYCLES - cycles, "lock pin set with the reference stopped");
    check(ref_lost >= WATCH_CYCLES - cycles - 2, $sformatf("ref_lost read in only %0d of %0d cfg_clk cycles",
                                                          ref_lost, WATCH_CYCLES - cycles));
    read_reg(CTRL, data);
    check(data[1], $sformatf("CTRL %h, no restart pending with the reference stopped", data));

    // Back to a running reference: park, a new search and a clean lock
    ctl_running = 1'b1;
    cycles = 0;
    while (!park && cycles < RESTART_LIMIT) begin
      @(posedge clk_ctl);
      cycles++;
    end
    note("restart_ctl_cycles", cycles);
    check(park, $sformatf("no park within %0d control cycles of the returning reference", RESTART_LIMIT));
    wait_lock(cycles);
    note("relock_ctl_cycles", cycles);
    check(lock, $sformatf("no relock within %0d control cycles", LOCK_LIMIT));
    repeat (8) @(posedge cfg_clk);
    read_reg(STATUS, data);
    check(!data[5] && data[0], $sformatf("STATUS %h after the relock (lock without ref_lost expected)", data));
    read_reg(CTRL, data);
    check(!data[1], $sformatf("CTRL %h, a restart still pending after the relock", data));
  endtask

  // RUN
  initial begin
    int cfg_mhz;
    int stop;
    int cycles;

    if (!$value$plusargs("cfg_mhz=%d", cfg_mhz) || !$value$plusargs("stop=%d", stop)) begin
      $display("case unknown fail: no +cfg_mhz or +stop");
      $finish(0);
    end
    name = $sformatf("watchdog_%0d_%s", cfg_mhz, stop ? "stopped" : "running");
    cfg_half = 500.0 / cfg_mhz;

    repeat (3) @(posedge clk_ctl);
    @(negedge cfg_clk);
    rst_n = 1'b1;
    wait_lock(cycles);
    note("lock_ctl_cycles", cycles);
    check(lock, $sformatf("no lock within %0d control cycles", LOCK_LIMIT));
    if (lock) begin
      if (stop)
        stopped();
      else
        running();
    end

    if (reason == "")
      $display("case %s pass", name);
    else
      $display("case %s fail: %s", name, reason);
    $finish(0);
  end

endmodule
