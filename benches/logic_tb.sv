// Self-checking bench of kotlane_ctrl around the loop model, co-simulated by ngspice d_cosim.
module logic_tb (
  input  logic [14:0] din,
  output logic [12:0] dout
);

  // REFERENCE SELECT
  // The frequency of each code is set on the ngspice side.
  localparam logic [3:0] REF_STOPPED  = 4'd0;
  localparam logic [3:0] REF_BELOW    = 4'd1;   // under band 3's low trip
  localparam logic [3:0] REF_300      = 4'd2;
  localparam logic [3:0] REF_450      = 4'd3;
  localparam logic [3:0] REF_600      = 4'd4;
  localparam logic [3:0] REF_ABOVE    = 4'd5;   // beyond band 0 of the fitted line
  localparam logic [3:0] REF_EDGE     = 4'd6;   // between two bands' inner ranges
  localparam logic [3:0] REF_RELOCK   = 4'd7;   // under the 600 MHz band's low trip
  localparam logic [3:0] REF_BAND3    = 4'd8;   // inside band 3's inner range only
  localparam logic [3:0] REF_HARMONIC = 4'd9;   // twice REF_BAND3

  // REGISTERS
  localparam logic [1:0] CTRL    = 2'd0;
  localparam logic [1:0] STATUS  = 2'd1;
  localparam logic [1:0] LOCKCFG = 2'd2;

  // LIMITS
  // Lock within 3 us, in control cycles of each reference
  localparam int LOCK_300 = 112;
  localparam int LOCK_450 = 168;
  localparam int LOCK_600 = 225;
  localparam int HOLD = 64;               // control cycles watched after lock
  localparam int SEARCH_LIMIT = 300;      // control cycles to a failed search
  localparam int WATCHDOG = 512;          // cfg_clk cycles of the reference-loss timeout
  localparam int WATCHDOG_SLACK = 4;      // status synchroniser and mask register
  localparam int HARMONIC_LIMIT = 8;      // two sync flops, M = 4 and the registered pin
  localparam int RESTARTS = 20;
  localparam int RESTART_SPAN = 400;      // cfg_clk cycles, random delay before each write
  localparam int DRIFT_CYCLES = 450;      // cfg_clk cycles at 100 MHz, one 4 us drift period
  localparam int CTRL_WRITES = 20;
  localparam int CTRL_SPAN = 200;         // cfg_clk cycles, random delay before each write
  localparam int FORCE_LIMIT = 16;        // control cycles from a forcing write to band 3
  localparam int WINDOW = 16;             // control cycles of the search window at reset
  localparam int LATE_CYCLES = 6;         // control cycles of the late vc_low

  // PINS
  logic       clk_ctl, cfg_clk;
  logic       early, late, order_ok, vc_low, vc_high, vc_in_low, vc_in_high;
  logic [3:0] case_pins;
  logic [1:0] expected_band;

  assign {expected_band, case_pins, vc_in_high, vc_in_low, vc_high, vc_low, order_ok, late, early,
          cfg_clk, clk_ctl} = din;

  logic       rst_n = 1'b0;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = STATUS;
  logic [7:0] cfg_wdata = 8'h00;
  logic [3:0] ref_select = REF_STOPPED;
  logic       drift = 1'b0;
  logic       vc_low_forced = 1'b0;   // monitor flag overridden by the bench
  logic       done = 1'b0;
  logic       pass = 1'b0;

  logic [1:0] band;
  logic       park, pd_en, lock, fail;
  logic [7:0] cfg_rdata;

  assign dout = {pass, done, drift, ref_select, fail, lock, pd_en, park, band};

  kotlane_ctrl dut (
    .clk_ctl, .rst_n, .early, .late, .order_ok, .vc_low(vc_low || vc_low_forced), .vc_high,
    .vc_in_low, .vc_in_high,
    .band, .park, .pd_en, .lock, .fail,
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata
  );

  // MONITORS
  // Events are counted at every edge of either clock, and a case reads how many came
  // since its own mark. STATUS is read from the pins whenever the bus rests on it.
  // The counters start at 0, as every variable does in Verilator.
  localparam logic [2:0] LOCK_RISE = 3'd0;
  localparam logic [2:0] LOCK_DROP = 3'd1;
  localparam logic [2:0] FAIL_DROP = 3'd2;
  localparam logic [2:0] OUTSIDE   = 3'd3;   // under lock, vc beyond an outer trip
  localparam logic [2:0] INNER     = 3'd4;   // under lock, vc beyond an inner trip
  localparam logic [2:0] REF_LOST  = 3'd5;
  localparam logic [2:0] LOL       = 3'd6;
  localparam int         KINDS     = 7;

  logic lock_last;
  logic fail_last;
  int   events [KINDS];
  int   marked [KINDS];
  int   harmonic_run;
  int   harmonic_worst;

  always @(posedge clk_ctl or posedge cfg_clk) begin
    if (lock && !lock_last)
      events[LOCK_RISE] <= events[LOCK_RISE] + 1;
    if (!lock && lock_last)
      events[LOCK_DROP] <= events[LOCK_DROP] + 1;
    if (!fail && fail_last)
      events[FAIL_DROP] <= events[FAIL_DROP] + 1;
    if (lock && (vc_low || vc_high))
      events[OUTSIDE] <= events[OUTSIDE] + 1;
    if (lock && (vc_in_low || vc_in_high))
      events[INNER] <= events[INNER] + 1;
    if (cfg_addr == STATUS && !cfg_we && cfg_rdata[5])
      events[REF_LOST] <= events[REF_LOST] + 1;
    if (cfg_addr == STATUS && !cfg_we && cfg_rdata[6])
      events[LOL] <= events[LOL] + 1;
    lock_last <= lock;
    fail_last <= fail;
  end

  // A lock held on a wrong edge pairing shows as order_ok low under the lock flag.
  always @(posedge clk_ctl) begin
    harmonic_run <= (lock && !order_ok) ? harmonic_run + 1 : 0;
    if (harmonic_run > harmonic_worst)
      harmonic_worst <= harmonic_run;
  end

  function automatic int seen(input logic [2:0] kind);
    return events[kind] - marked[kind];
  endfunction

  task automatic mark();
    marked = events;
  endtask

  task automatic watch_ctl(input int cycles);
    mark();
    repeat (cycles) @(posedge clk_ctl);
    @(posedge cfg_clk);
  endtask

  task automatic watch_cfg(input int cycles);
    mark();
    repeat (cycles) @(posedge cfg_clk);
    @(posedge cfg_clk);
  endtask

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
  task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr  = address;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge cfg_clk);
    cfg_we   = 1'b0;
    cfg_addr = STATUS;
  endtask

  task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr = address;
    @(negedge cfg_clk);
    data     = cfg_rdata;
    cfg_addr = STATUS;
  endtask

  // SEQUENCE STEPS
  task automatic start(input logic [3:0] reference);
    ref_select = reference;
    repeat (8) @(posedge clk_ctl);
    @(negedge cfg_clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
      @(posedge clk_ctl);
      cycles++;
    end
  endtask

  task automatic wait_fail(output int cycles);
    cycles = 0;
    while (!fail && cycles < SEARCH_LIMIT) begin
      @(posedge clk_ctl);
      cycles++;
    end
  endtask

  task automatic expect_lock(input string key, input int limit, output bit locked);
    int cycles;
    wait_lock(limit, cycles);
    note(key, cycles);
    locked = lock;
    check(locked, $sformatf("no lock within %0d control cycles", limit));
  endtask

  // The band and STATUS of a held lock, with vc inside the outer window
  task automatic hold_lock();
    logic [7:0] status;
    watch_ctl(HOLD);
    check(seen(LOCK_DROP) == 0, "lock dropped while held");
    check(seen(OUTSIDE) == 0, "vc outside the outer window under lock");
    read_reg(STATUS, status);
    check(status[0] && !status[1] && !status[5],
          $sformatf("STATUS %h under lock (lock, no fail, no ref_lost expected)", status));
    check(status[4:3] == band, $sformatf("STATUS band %0d, pin band %0d", status[4:3], band));
    check(band == expected_band,
          $sformatf("locked in band %0d, the search rules give band %0d", band, expected_band));
  endtask

  // CASES
  task automatic lock_from_reset(input logic [3:0] reference, input int limit);
    bit locked;
    start(reference);
    expect_lock("lock_ctl_cycles", limit, locked);
    if (locked)
      hold_lock();
  endtask

  task automatic below_range();
    int cycles;
    logic [7:0] status;
    start(REF_BELOW);
    wait_fail(cycles);
    note("fail_ctl_cycles", cycles);
    check(fail, $sformatf("no failure within %0d control cycles", SEARCH_LIMIT));
    if (!fail)
      return;
    // 10 us of the 200 MHz cfg_clk
    watch_cfg(2000);
    check(seen(FAIL_DROP) == 0 && fail, "fail cleared after the failed search");
    check(seen(LOCK_RISE) == 0 && !lock, "lock asserted after the failed search");
    check(seen(REF_LOST) == 0, "ref_lost set with the reference running");
    read_reg(STATUS, status);
    check(status[1] && !status[2] && !status[0], $sformatf("STATUS %h (fail only expected)", status));
    check(band == 2'd3 && park, $sformatf("band %0d park %b after the failure (3, 1 expected)", band, park));
  endtask

  task automatic above_range();
    int cycles;
    logic [7:0] status;
    start(REF_ABOVE);
    wait_fail(cycles);
    note("fail_ctl_cycles", cycles);
    check(fail, $sformatf("no failure within %0d control cycles", SEARCH_LIMIT));
    if (!fail)
      return;
    watch_ctl(HOLD);
    check(seen(FAIL_DROP) == 0 && fail, "fail cleared");
    check(seen(LOCK_RISE) == 0 && !lock, "lock asserted");
    read_reg(STATUS, status);
    check(status[1] && status[2] && status[4:3] == 2'd0,
          $sformatf("STATUS %h (fail and fail_high in band 0 expected)", status));
  endtask

  task automatic reference_stop();
    bit locked;
    int cycles;
    logic [7:0] status;
    start(REF_600);
    expect_lock("lock_ctl_cycles", LOCK_600, locked);
    if (!locked)
      return;
    watch_ctl(32);

    @(negedge cfg_clk);
    ref_select = REF_STOPPED;
    cycles = 0;
    while (lock && cycles < 2 * WATCHDOG) begin
      @(posedge cfg_clk);
      cycles++;
    end
    note("unlock_cfg_cycles", cycles);
    check(!lock, $sformatf("lock still set %0d cfg_clk cycles after the reference stopped", cycles));
    check(cycles <= WATCHDOG + WATCHDOG_SLACK,
          $sformatf("lock cleared %0d cfg_clk cycles after the reference stopped (at most %0d)",
                    cycles, WATCHDOG + WATCHDOG_SLACK));
    read_reg(STATUS, status);
    check(status[5] && !status[0], $sformatf("STATUS %h with the reference stopped", status));
    watch_cfg(64);
    check(seen(LOCK_RISE) == 0, "lock returned with the reference stopped");

    ref_select = REF_600;
    expect_lock("relock_ctl_cycles", LOCK_600, locked);
    if (locked)
      hold_lock();
    read_reg(STATUS, status);
    check(!status[5], $sformatf("STATUS %h, ref_lost still set after relock", status));
  endtask

  task automatic frequency_step();
    bit locked;
    int cycles;
    logic [7:0] status;
    start(REF_300);
    expect_lock("lock_ctl_cycles", LOCK_300, locked);
    if (!locked)
      return;
    watch_ctl(32);
    read_reg(STATUS, status);
    check(!status[6], $sformatf("STATUS %h, lol set before the step", status));

    @(negedge cfg_clk);
    ref_select = REF_600;
    cycles = 0;
    while (lock && cycles < HOLD) begin
      @(posedge clk_ctl);
      cycles++;
    end
    note("unlock_ctl_cycles", cycles);
    check(!lock, $sformatf("lock held %0d control cycles after the step to 600 MHz", cycles));
    repeat (4) @(posedge cfg_clk);
    read_reg(STATUS, status);
    check(status[6], $sformatf("STATUS %h without lol after the step", status));

    expect_lock("relock_ctl_cycles", LOCK_600, locked);
    if (!locked)
      return;
    hold_lock();
    check(order_ok, "order_ok low at the end: edges paired for 2T");
    check(harmonic_worst <= HARMONIC_LIMIT,
          $sformatf("lock held for %0d control cycles with order_ok low", harmonic_worst));
  endtask

  // Band 3 is forced at its lock point and kept through the step to twice the reference,
  // where the line delay is 2T and only the harmonic check holds lock off.
  task automatic forced_harmonic();
    bit locked;
    int cycles;
    int order_low;
    logic [7:0] status;
    logic [7:0] data;
    start(REF_BAND3);
    expect_lock("lock_ctl_cycles", LOCK_300, locked);
    check(band == 2'd3, $sformatf("locked in band %0d before the forcing write (band 3 expected)", band));
    if (!locked)
      return;
    write_reg(CTRL, 8'h3D);   // band 3 forced, preset start
    write_reg(CTRL, 8'h3F);   // and restart, which keeps vc
    data = 8'h02;
    for (cycles = 0; cycles < HOLD && data[1]; cycles++)
      read_reg(CTRL, data);
    repeat (2) @(posedge clk_ctl);
    expect_lock("forced_lock_ctl_cycles", LOCK_300, locked);
    check(band == 2'd3 && !park, $sformatf("band %0d park %b after the forcing write (band 3 released expected)",
                                           band, park));
    if (!locked)
      return;
    watch_ctl(16);

    @(negedge cfg_clk);
    ref_select = REF_HARMONIC;
    cycles = 0;
    while (lock && cycles < HOLD) begin
      @(posedge clk_ctl);
      cycles++;
    end
    note("unlock_ctl_cycles", cycles);
    check(!lock, $sformatf("lock held %0d control cycles after the step to twice the reference", cycles));

    mark();
    order_low = 0;
    for (int cycle = 0; cycle < 4 * HOLD; cycle++) begin
      @(posedge clk_ctl);
      if (cycle >= 3 * HOLD && !order_ok)
        order_low++;
    end
    note("order_low_cycles", order_low);
    check(seen(LOCK_RISE) == 0 && !lock, "lock asserted in band 3 at twice the reference");
    check(band == 2'd3 && !park, $sformatf("band %0d park %b at twice the reference (band 3 released expected)",
                                           band, park));
    check(order_low == HOLD, $sformatf("order_ok high in %0d of the last %0d control cycles: no 2T pairing",
                                       HOLD - order_low, HOLD));
    read_reg(STATUS, status);
    check(!status[0], $sformatf("STATUS %h with lock set", status));
  endtask

  // Restart writes at random cfg_clk cycles, each while the line is released
  logic [31:0] random_state = 32'h2D5A_1C37;

  task automatic draw(input int span, output int value);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    value = int'(random_state % 32'(span));
  endtask

  task automatic restarts();
    bit locked;
    bit parked;
    bit released;
    int delay;
    int cycles;
    int searches = 0;
    logic [7:0] data;
    start(REF_300);
    expect_lock("lock_ctl_cycles", LOCK_300, locked);
    if (!locked)
      return;

    for (int write = 0; write < RESTARTS; write++) begin
      draw(RESTART_SPAN, delay);
      repeat (delay) @(negedge cfg_clk);
      cycles = 0;
      while (park && cycles < 2 * RESTART_SPAN) begin
        @(negedge cfg_clk);
        cycles++;
      end
      write_reg(CTRL, 8'h03);

      // Park in band 0 within 16 control cycles, then a band-0 trial within 8 more
      parked = 1'b0;
      for (int cycle = 0; cycle < 16 && !parked; cycle++) begin
        @(posedge clk_ctl);
        parked = park && band == 2'd0;
      end
      released = 1'b0;
      for (int cycle = 0; cycle < 8 && parked && !released; cycle++) begin
        @(posedge clk_ctl);
        released = !park && pd_en && band == 2'd0;
      end
      if (parked && released)
        searches++;
      else
        check(1'b0, $sformatf("restart write %0d after %0d cfg_clk cycles gave %s", write, delay,
                              parked ? "no new search" : "no park"));
    end
    note("searches", searches);

    expect_lock("relock_ctl_cycles", 2 * LOCK_300, locked);
    read_reg(CTRL, data);
    check(!data[1], $sformatf("CTRL %h, a restart still pending", data));
    if (locked)
      hold_lock();
  endtask

  task automatic drift_case(input logic [3:0] reference, input int limit);
    bit locked;
    start(reference);
    expect_lock("lock_ctl_cycles", limit, locked);
    if (!locked)
      return;
    hold_lock();
    drift = 1'b1;
    watch_cfg(DRIFT_CYCLES);
    drift = 1'b0;
    note("inner_trip_samples", seen(INNER));
    check(seen(LOCK_DROP) == 0 && lock, "lock dropped during the drift");
    check(seen(LOL) == 0, "lol set during the drift");
    check(seen(OUTSIDE) == 0, "vc outside the outer window during the drift");
  endtask

  // Only one band holds this reference, and only outside the inner pair.
  task automatic band_edge();
    bit locked;
    logic [7:0] status;
    start(REF_EDGE);
    expect_lock("lock_ctl_cycles", SEARCH_LIMIT, locked);
    if (!locked)
      return;
    hold_lock();
    read_reg(STATUS, status);
    note("status", int'(status));
    check(status[7], $sformatf("STATUS %h without margin_low at the band edge", status));
  endtask

  // A restart with band 3 forced and preset, written at a random point of a search. From
  // the control edge that takes the restart on, the line must be released in band 3.
  task automatic ctrl_writes();
    bit locked;
    bit taken;
    int delay;
    int cycles;
    int starts = 0;
    logic [2:0] lock_field;
    logic [2:0] loss_field;
    logic [7:0] status;
    logic [7:0] lockcfg;
    logic [7:0] data;
    start(REF_450);
    expect_lock("lock_ctl_cycles", LOCK_450, locked);
    if (!locked)
      return;

    for (int write = 0; write < CTRL_WRITES; write++) begin
      write_reg(CTRL, 8'h03);
      data = 8'h02;
      for (cycles = 0; cycles < CTRL_SPAN && data[1]; cycles++)
        read_reg(CTRL, data);
      check(data == 8'h01, $sformatf("write %0d: CTRL %h after the restart (01 expected)", write, data));
      draw(CTRL_SPAN, delay);
      repeat (delay) @(negedge cfg_clk);
      write_reg(CTRL, 8'h3F);

      // LOCKCFG flips every bit of both fields, and the control domain must never hold a mix.
      lock_field = write % 2 == 0 ? 3'd4 : 3'd3;
      loss_field = write % 2 == 0 ? 3'd5 : 3'd2;
      write_reg(LOCKCFG, {2'b00, loss_field, lock_field});

      // Sampled on the falling edge, clear of the control domain's own updates
      taken = 1'b0;
      for (cycles = 0; cycles < FORCE_LIMIT; cycles++) begin
        @(negedge clk_ctl);
        if (taken)
          check(band == 2'd3 && !park && pd_en,
                $sformatf("write %0d after %0d cfg_clk cycles: band %0d park %b pd_en %b after the restart",
                          write, delay, band, park, pd_en));
        taken = taken || dut.restart;
        check(dut.log2_lock == lock_field || dut.log2_lock == (lock_field ^ 3'd7),
              $sformatf("write %0d: log2 L %0d in the control domain", write, dut.log2_lock));
        check(dut.log2_loss == loss_field || dut.log2_loss == (loss_field ^ 3'd7),
              $sformatf("write %0d: log2 M %0d in the control domain", write, dut.log2_loss));
      end
      check(taken, $sformatf("write %0d: no restart reached the control domain", write));
      check(dut.log2_lock == lock_field && dut.log2_loss == loss_field,
            $sformatf("write %0d: LOCKCFG not taken by the control domain", write));
      read_reg(STATUS, status);
      check(status[4:3] == 2'd3, $sformatf("write %0d: STATUS %h (band 3 expected)", write, status));
      read_reg(LOCKCFG, lockcfg);
      check(lockcfg == {2'b00, loss_field, lock_field}, $sformatf("write %0d: LOCKCFG reads %h", write, lockcfg));
      if (taken && band == 2'd3 && !park && status[4:3] == 2'd3)
        starts++;
    end
    note("band3_starts", starts);
  endtask

  // A kept band waiting for lock meets vc_low, forced on the flag after the window has closed.
  task automatic vc_low_late();
    int cycles;
    int lock_rises = 0;
    logic [7:0] status;
    start(REF_600);
    repeat (4) @(posedge cfg_clk);
    write_reg(LOCKCFG, 8'h15);   // L = 32, so the kept band waits long enough
    cycles = 0;
    while (!(band == expected_band && !park) && cycles < SEARCH_LIMIT) begin
      @(posedge clk_ctl);
      cycles++;
    end
    check(band == expected_band && !park, $sformatf("band %0d never released", expected_band));
    if (reason != "")
      return;
    repeat (WINDOW + 6) @(posedge clk_ctl);
    check(band == expected_band && !park && pd_en && !lock,
          $sformatf("band %0d park %b pd_en %b lock %b after the window (band %0d kept expected)",
                    band, park, pd_en, lock, expected_band));

    vc_low_forced = 1'b1;
    cycles = 0;
    while (band == expected_band && cycles < 2 * LATE_CYCLES) begin
      @(posedge clk_ctl);
      cycles++;
      lock_rises += lock;
      if (cycles == LATE_CYCLES)
        vc_low_forced = 1'b0;
    end
    vc_low_forced = 1'b0;
    note("move_ctl_cycles", cycles);
    check(band == expected_band + 2'd1 && park,
          $sformatf("band %0d park %b after the late vc_low (band %0d parked expected)",
                    band, park, expected_band + 1));
    check(lock_rises == 0, "lock asserted in the kept band");
    read_reg(STATUS, status);
    check(!status[6], $sformatf("STATUS %h with lol set, but no lock was lost", status));
  endtask

  // A reference step down pulls vc under the low trip while locked, and the search goes on
  // from the next slower band.
  task automatic relock_low();
    bit locked;
    int cycles;
    int low_at_loss;
    logic [1:0] lost_band;
    logic [7:0] status;
    start(REF_600);
    expect_lock("lock_ctl_cycles", LOCK_600, locked);
    if (!locked)
      return;
    write_reg(LOCKCFG, 8'h23);   // M = 16, so the loss comes after vc has crossed the trip
    watch_ctl(16);
    lost_band = band;

    @(negedge cfg_clk);
    ref_select = REF_RELOCK;
    // vc_low is taken while lock still shows, because the park at the loss lifts vc at once.
    cycles = 0;
    low_at_loss = 0;
    while (lock && cycles < HOLD) begin
      low_at_loss = int'(vc_low);
      @(posedge clk_ctl);
      cycles++;
    end
    note("unlock_ctl_cycles", cycles);
    note("vc_low_at_loss", low_at_loss);
    check(!lock, $sformatf("lock held %0d control cycles after the step down", cycles));
    check(low_at_loss == 1, "lock lost without vc_low");

    mark();
    cycles = 0;
    while (!lock && cycles < LOCK_450) begin
      @(posedge clk_ctl);
      cycles++;
      check(band == lost_band + 2'd1,
            $sformatf("band %0d during the relock from band %0d (band %0d only expected)",
                      band, lost_band, lost_band + 1));
    end
    note("relock_ctl_cycles", cycles);
    check(lock, $sformatf("no relock within %0d control cycles", LOCK_450));
    read_reg(STATUS, status);
    check(status[6], $sformatf("STATUS %h without lol after the loss", status));
  endtask

  // CASE SELECTION
  initial begin
    int number;
    repeat (2) @(posedge cfg_clk);
    number = int'(case_pins);
    case (number)
      0:  name = "lock_300";
      1:  name = "lock_450";
      2:  name = "lock_600";
      3:  name = "below_range";
      4:  name = "above_range";
      5:  name = "reference_stop";
      6:  name = "step_300_600";
      7:  name = "forced_2t";
      8:  name = "restarts";
      9:  name = "band_edge";
      10: name = "ctrl_writes";
      11: name = "drift_300";
      12: name = "drift_600";
      13: name = "vc_low_late";
      14: name = "relock_low";
      default: name = $sformatf("unknown_%0d", number);
    endcase

    case (number)
      0:  lock_from_reset(REF_300, LOCK_300);
      1:  lock_from_reset(REF_450, LOCK_450);
      2:  lock_from_reset(REF_600, LOCK_600);
      3:  below_range();
      4:  above_range();
      5:  reference_stop();
      6:  frequency_step();
      7:  forced_harmonic();
      8:  restarts();
      9:  band_edge();
      10: ctrl_writes();
      11: drift_case(REF_300, LOCK_300);
      12: drift_case(REF_600, LOCK_600);
      13: vc_low_late();
      14: relock_low();
      default: check(1'b0, "no such case");
    endcase

    if (reason == "")
      $display("case %s pass", name);
    else
      $display("case %s fail: %s", name, reason);
    $fflush;
    pass = reason == "";
    done = 1'b1;
  end

endmodule
