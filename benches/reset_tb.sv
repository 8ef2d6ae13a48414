// Reset test of kotlane_ctrl, with a reset in every state of the start machine.
`timescale 1ns / 1ps

module reset_tb;

  // CLOCKS
  // Two unrelated periods, and reset edges placed on a picosecond grid that neither
  // clock divides.
  localparam real CTL_HALF = 13.297;    // 37.6 MHz control clock
  localparam real CFG_HALF = 3.683;     // 135.8 MHz register clock
  localparam real CTL_PERIOD = 2.0 * CTL_HALF;
  localparam int  WAIT_CYCLES = 2000;   // bound on reaching a state, control cycles
  localparam int  LIMIT_CYCLES = 40000; // bound on the whole run
  localparam int  LOSS_CYCLES = 1000;   // bound on the reference-loss timeout, register cycles
  localparam logic [7:0] PRESET_INIT = 8'h2D;   // enable, forced band 1, preset start

  logic clk_ctl = 1'b0;
  logic cfg_clk = 1'b0;
  logic ctl_running = 1'b1;

  always begin
    #(CTL_HALF);
    if (ctl_running || clk_ctl)
      clk_ctl = !clk_ctl;
  end

  always #(CFG_HALF) cfg_clk = !cfg_clk;

  // DEVICES UNDER TEST
  logic       rst_n = 1'b1;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       order_ok = 1'b1;
  logic       vc_low = 1'b0;
  logic       vc_high = 1'b1;
  logic       vc_in_low = 1'b0;
  logic       vc_in_high = 1'b1;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd0;
  logic [7:0] cfg_wdata = 8'h00;

  logic [1:0] band, preset_band;
  logic       park, pd_en, lock, fail;
  logic       preset_park, preset_pd_en, preset_lock, preset_fail;
  logic [7:0] cfg_rdata, preset_rdata;

  kotlane_ctrl dut (
    .clk_ctl, .rst_n, .early, .late, .order_ok, .vc_low, .vc_high, .vc_in_low, .vc_in_high,
    .band, .park, .pd_en, .lock, .fail,
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata
  );

  // The second device starts from a preset CTRL_INIT; only its reset is judged.
  kotlane_ctrl #(.CTRL_INIT(PRESET_INIT)) dut_preset (
    .clk_ctl, .rst_n, .early, .late, .order_ok, .vc_low, .vc_high, .vc_in_low, .vc_in_high,
    .band(preset_band), .park(preset_park), .pd_en(preset_pd_en), .lock(preset_lock),
    .fail(preset_fail),
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata(preset_rdata)
  );

  // RESET VALUES
  logic [7:0] rdata_reset [4] = '{8'h01, 8'h00, 8'h13, 8'h04};
  logic [7:0] preset_rdata_reset [4] = '{8'h2D, 8'h08, 8'h13, 8'h04};

  // LOOP STAND-IN
  // vc sits above the outer high trip while parked and falls to the level set for the
  // band a few control cycles after release.
  localparam int BELOW_LOW = 0;       // vc_low and vc_in_low
  localparam int INNER_LOW = 1;       // vc_in_low only
  localparam int MIDDLE = 2;
  localparam int INNER_HIGH = 3;      // vc_in_high only
  localparam int ABOVE_HIGH = 4;      // vc_high and vc_in_high
  localparam int FALL_CYCLES = 3;

  int level [4] = '{MIDDLE, MIDDLE, MIDDLE, MIDDLE};
  int released = 0;
  int vc_level;

  always @(posedge clk_ctl) begin
    released = park ? 0 : released + 1;
    vc_level = (released <= FALL_CYCLES) ? ABOVE_HIGH : level[band];
    #(3.1);
    vc_low     = vc_level == BELOW_LOW;
    vc_in_low  = vc_level <= INNER_LOW;
    vc_in_high = vc_level >= INNER_HIGH;
    vc_high    = vc_level == ABOVE_HIGH;
  end

  // BOOKKEEPING
  int seed = 20211;
  int unknowns = 0;
  int wrong_values = 0;
  int other_errors = 0;
  int states_reset = 0;
  int states_failed = 0;
  int reset_kinds = 0;
  bit visited [8];
  bit scenario_ok;
  int errors_shown;
  string name_at_reset;
  int value_at_reset;

  // Only the first few errors of a scenario are printed.
  task automatic error(input string text);
    if (errors_shown < 5)
      $display("error: %s at %0.3f ns", text, $realtime);
    errors_shown++;
    scenario_ok = 1'b0;
  endtask

  task automatic fault(input string text);
    other_errors++;
    error(text);
  endtask

  function automatic real pick(input real low, input real high);
    return low + (high - low) * real'($unsigned($random(seed)) % 10007) / 10007.0;
  endfunction

  // OUTPUT CHECKS
  // One sample reads every output pin and the register selected by cfg_addr; values
  // are compared only where they are known, so an unknown is counted once.
  task automatic sample(input bit values, input bit preset_values);
    int address = cfg_addr;
    logic [13:0] pins = {band, park, pd_en, lock, fail, cfg_rdata};
    logic [13:0] preset_pins = {preset_band, preset_park, preset_pd_en, preset_lock, preset_fail,
                                preset_rdata};
    for (int bit_index = 0; bit_index < 14; bit_index++) begin
      if ($isunknown(pins[bit_index])) begin
        unknowns++;
        error($sformatf("unknown output bit %0d of the default device", bit_index));
      end
      if ($isunknown(preset_pins[bit_index])) begin
        unknowns++;
        error($sformatf("unknown output bit %0d of the preset device", bit_index));
      end
    end
    if (values && !$isunknown(pins)) begin
      if (band !== 2'd0 || park !== 1'b1 || pd_en !== 1'b0 || lock !== 1'b0 || fail !== 1'b0
          || cfg_rdata !== rdata_reset[address]) begin
        wrong_values++;
        error($sformatf("default device band %0d park %b pd_en %b lock %b fail %b reg %0d = %h",
                        band, park, pd_en, lock, fail, address, cfg_rdata));
      end
    end
    if (preset_values && !$isunknown(preset_pins)) begin
      if (preset_band !== 2'd1 || preset_park !== 1'b0 || preset_lock !== 1'b0
          || preset_fail !== 1'b0 || preset_rdata !== preset_rdata_reset[address]
          || (!rst_n && preset_pd_en !== 1'b0)) begin
        wrong_values++;
        error($sformatf("preset device band %0d park %b pd_en %b lock %b fail %b reg %0d = %h",
                        preset_band, preset_park, preset_pd_en, preset_lock, preset_fail,
                        address, preset_rdata));
      end
    end
  endtask

  task automatic watch(input real duration, input bit values);
    real stop = $realtime + duration;
    while ($realtime < stop) begin
      cfg_addr = cfg_addr + 2'd1;
      #(0.4);
      sample(values, values);
      #(0.7);
    end
  endtask

  // BUS
  task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr  = address;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge cfg_clk);
    cfg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr = address;
    #(0.5);
    data = cfg_rdata;
  endtask

  // WAITING FOR A STATE
  task automatic wait_state(input string state_name, input int band_wanted, output bit reached);
    reached = 1'b0;
    for (int cycle = 0; cycle < WAIT_CYCLES && !reached; cycle++) begin
      @(posedge clk_ctl);
      #(1.0);
      reached = dut.u_start.state.name() == state_name
                && (band_wanted < 0 || dut.u_start.band == band_wanted);
    end
  endtask

  // RESET IN A STATE
  // rst_n falls at a random time inside the state and is held over a few edges of both
  // clocks; the outputs are watched while it is low and for four control cycles after.
  task automatic reset_in(input string scenario, input string state_name, input bit reached,
                          input real dwell);
    if (!reached) begin
      $display("state %s %s unreached", scenario, state_name);
      states_failed++;
      return;
    end
    #(pick(0.0, dwell));
    name_at_reset  = dut.u_start.state.name();
    value_at_reset = dut.u_start.state;
    if (name_at_reset != state_name)
      fault($sformatf("left %s for %s before reset", state_name, name_at_reset));
    rst_n = 1'b0;
    #(0.05);
    sample(1'b1, 1'b1);
    watch(pick(2.0, 4.0) * CTL_PERIOD, 1'b1);
    #(pick(0.0, CTL_PERIOD));
    rst_n = 1'b1;
    watch(4.0 * CTL_PERIOD, 1'b1);

    if (name_at_reset == state_name)
      visited[value_at_reset] = 1'b1;
    states_reset++;
    if (!scenario_ok)
      states_failed++;
    $display("state %s %s %s", scenario, state_name, scenario_ok ? "pass" : "fail");
  endtask

  task automatic begin_scenario(input int band0, input int band1, input int band2, input int band3);
    scenario_ok  = 1'b1;
    errors_shown = 0;
    level    = '{band0, band1, band2, band3};
    early    = 1'b0;
    late     = 1'b0;
    order_ok = 1'b1;
  endtask

  // SIMULATION LIMIT
  initial begin
    #(LIMIT_CYCLES * CTL_PERIOD);
    $display("error: no end after %0d control cycles", LIMIT_CYCLES);
    $finish(0);
  end

  // SCENARIOS
  initial begin
    bit reached;
    logic [7:0] data;

    if ($value$plusargs("seed=%d", seed))
      $display("seed = %0d", seed);

    // Power-up reset before the first clock edge, then park right after release
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    #(0.5);
    rst_n = 1'b0;
    watch(3.0 * CTL_PERIOD, 1'b1);
    #(0.9);
    rst_n = 1'b1;
    wait (dut.rst_ctl_n === 1'b1);
    reset_in("park", "PARK", 1'b1, CTL_PERIOD);

    // Trial in band 0, held off lock by early
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    early = 1'b1;
    wait_state("TRIAL", 0, reached);
    reset_in("trial", "TRIAL", reached, 5.0 * CTL_PERIOD);

    // Band 0 runs into the low trip
    begin_scenario(BELOW_LOW, MIDDLE, MIDDLE, MIDDLE);
    wait_state("TRIAL", 1, reached);
    reset_in("band1", "TRIAL", reached, 5.0 * CTL_PERIOD);

    // Band 1 ends its window under the inner low trip
    begin_scenario(BELOW_LOW, INNER_LOW, MIDDLE, MIDDLE);
    wait_state("TRIAL", 2, reached);
    reset_in("band2", "TRIAL", reached, 5.0 * CTL_PERIOD);

    begin_scenario(INNER_LOW, BELOW_LOW, INNER_LOW, MIDDLE);
    wait_state("TRIAL", 3, reached);
    reset_in("band3", "TRIAL", reached, 5.0 * CTL_PERIOD);

    // Band 3 is kept between the outer and inner low trips
    begin_scenario(BELOW_LOW, BELOW_LOW, BELOW_LOW, INNER_LOW);
    early = 1'b1;
    wait_state("KEPT", 3, reached);
    reset_in("kept", "KEPT", reached, 10.0 * CTL_PERIOD);

    // Band 0 is kept between the inner and outer high trips, and locks
    begin_scenario(INNER_HIGH, MIDDLE, MIDDLE, MIDDLE);
    wait_state("LOCKED", 0, reached);
    reset_in("locked", "LOCKED", reached, 10.0 * CTL_PERIOD);

    // Loss of lock parks in band 0 with lol set
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    wait_state("LOCKED", 0, reached);
    late = 1'b1;
    if (reached)
      wait_state("PARK", 0, reached);
    if (reached) begin
      repeat (4) @(posedge cfg_clk);
      read_reg(2'd1, data);
      if (data[6] !== 1'b1)
        fault($sformatf("STATUS %h without lol after a loss of lock", data));
    end
    reset_in("loss_of_lock", "PARK", reached, 0.5 * CTL_PERIOD);

    // Every band runs into the low trip
    begin_scenario(BELOW_LOW, BELOW_LOW, BELOW_LOW, BELOW_LOW);
    wait_state("FAIL", 3, reached);
    reset_in("fail", "FAIL", reached, 10.0 * CTL_PERIOD);

    // Band 0 ends its window above the high trip
    begin_scenario(ABOVE_HIGH, MIDDLE, MIDDLE, MIDDLE);
    wait_state("FAIL_HIGH", 0, reached);
    reset_in("fail_high", "FAIL_HIGH", reached, 10.0 * CTL_PERIOD);

    // Forced band 2, held off lock by the harmonic check
    begin_scenario(BELOW_LOW, BELOW_LOW, MIDDLE, MIDDLE);
    order_ok = 1'b0;
    write_reg(2'd0, 8'h00);
    repeat (4) @(posedge clk_ctl);
    write_reg(2'd0, 8'h14);
    repeat (4) @(posedge clk_ctl);
    write_reg(2'd0, 8'h15);
    wait_state("FORCED", 2, reached);
    reset_in("forced_band", "FORCED", reached, 10.0 * CTL_PERIOD);

    // Preset start in band 1: the line must not park once enable is set
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    early = 1'b1;
    write_reg(2'd0, 8'h00);
    repeat (4) @(posedge clk_ctl);
    write_reg(2'd0, 8'h2C);
    repeat (4) @(posedge clk_ctl);
    write_reg(2'd0, 8'h2D);
    wait (dut.u_start.enable === 1'b1);
    @(posedge clk_ctl);
    #(1.0);
    if (park !== 1'b0 || pd_en !== 1'b1 || dut.u_start.state.name() != "FORCED")
      fault("preset start parked the line");
    wait_state("FORCED", 1, reached);
    reset_in("preset_start", "FORCED", reached, 10.0 * CTL_PERIOD);

    // Reference loss while locked: the control clock stops, so the reset and its release
    // reach the control domain without a clock edge
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    wait_state("LOCKED", 0, reached);
    if (reached) begin
      @(negedge clk_ctl);
      ctl_running = 1'b0;
      reached = 1'b0;
      for (int cycle = 0; cycle < LOSS_CYCLES && !reached; cycle++) begin
        @(posedge cfg_clk);
        #(0.5);
        reached = dut.u_regs.ref_lost === 1'b1;
      end
      if (!reached)
        fault("no reference loss with the control clock stopped");
      #(0.5);
      if (lock !== 1'b0)
        fault("lock pin still set after the reference loss");
      read_reg(2'd0, data);
      if (data[1] !== 1'b1)
        fault($sformatf("CTRL %h without a restart pending after the reference loss", data));
    end
    reset_in("reference_loss", "LOCKED", reached, 4.0 * CTL_PERIOD);
    ctl_running = 1'b1;

    // Band 1 left on vc_in_low alone and band 2 above the high trip: back to band 1
    begin_scenario(BELOW_LOW, INNER_LOW, ABOVE_HIGH, MIDDLE);
    early = 1'b1;
    wait_state("RETURN", 1, reached);
    reset_in("returned", "RETURN", reached, 2.0 * CTL_PERIOD);

    // The returned band kept with its memory set, held off lock by early
    begin_scenario(BELOW_LOW, INNER_LOW, ABOVE_HIGH, MIDDLE);
    early = 1'b1;
    wait_state("KEPT", 1, reached);
    if (reached && dut.u_start.fallback !== 1'b1)
      fault("band 1 kept after the return without its memory");
    reset_in("returned_kept", "KEPT", reached, 10.0 * CTL_PERIOD);

    // Band 2 kept above the inner high trip locks with margin_low
    begin_scenario(BELOW_LOW, BELOW_LOW, INNER_HIGH, MIDDLE);
    wait_state("LOCKED", 2, reached);
    if (reached) begin
      repeat (4) @(posedge cfg_clk);
      read_reg(2'd1, data);
      if (data[7] !== 1'b1)
        fault($sformatf("STATUS %h without margin_low", data));
    end
    reset_in("margin_low", "LOCKED", reached, 4.0 * CTL_PERIOD);

    // A LOCKCFG write still crossing when reset comes
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    wait_state("LOCKED", 0, reached);
    if (reached) begin
      write_reg(2'd2, 8'h2C);
      @(posedge cfg_clk);   // the word goes out a cycle after the write lands in the fields
      #(0.5);
      reached = dut.u_regs.pending === 1'b1;
      if (!reached)
        fault("no configuration transfer in flight after the write");
    end
    reset_in("handshake", "LOCKED", reached, 0.3 * CTL_PERIOD);

    // Disabled, parked until enable returns
    begin_scenario(MIDDLE, MIDDLE, MIDDLE, MIDDLE);
    wait_state("TRIAL", 0, reached);
    write_reg(2'd0, 8'h00);
    wait_state("PARK", 0, reached);
    reset_in("disabled", "PARK", reached, 10.0 * CTL_PERIOD);

    // SUMMARY
    for (int value = 0; value < dut.u_start.state.num(); value++)
      if (visited[value])
        reset_kinds++;
      else
        $display("error: state value %0d never reset in", value);
    $display("enum_states = %0d", dut.u_start.state.num());
    $display("enum_states_reset = %0d", reset_kinds);
    $display("states_reset = %0d", states_reset);
    $display("states_failed = %0d", states_failed);
    $display("wrong_values = %0d", wrong_values);
    $display("other_errors = %0d", other_errors);
    $display("unknowns = %0d", unknowns);
    $display("done");
    $finish(0);
  end

endmodule
