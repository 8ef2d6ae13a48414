// Band search rule of kotlane_ctrl on a stand-in for vc, with a trace of every step.
`timescale 1ns / 1ps

module search_rule_tb;

  localparam real CTL_HALF = 12.5;
  localparam real CFG_HALF = 3.7;
  localparam int  FALL_CYCLES = 3;      // vc above the high trip after each release
  localparam int  HELD_CYCLES = 32;     // lock held before the run ends or the drop
  localparam int  LIMIT_CYCLES = 4000;

  // VC LEVELS
  localparam int BELOW_LOW  = 0;        // vc_low and vc_in_low
  localparam int INNER_LOW  = 1;        // vc_in_low only
  localparam int MIDDLE     = 2;
  localparam int INNER_HIGH = 3;        // vc_in_high only
  localparam int ABOVE_HIGH = 4;        // vc_high and vc_in_high

  logic clk_ctl = 1'b0;
  logic cfg_clk = 1'b0;
  always #(CTL_HALF) clk_ctl = !clk_ctl;
  always #(CFG_HALF) cfg_clk = !cfg_clk;

  logic       rst_n = 1'b0;
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       order_ok = 1'b1;
  logic       vc_low = 1'b0;
  logic       vc_high = 1'b1;
  logic       vc_in_low = 1'b0;
  logic       vc_in_high = 1'b1;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd1;
  logic [7:0] cfg_wdata = 8'h00;
  logic [1:0] band;
  logic       park, pd_en, lock, fail;
  logic [7:0] cfg_rdata;

  kotlane_ctrl dut (
    .clk_ctl, .rst_n, .early, .late, .order_ok, .vc_low, .vc_high, .vc_in_low, .vc_in_high,
    .band, .park, .pd_en, .lock, .fail,
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata
  );

  // SCENARIO
  // +first=ABCD and +again=ABCD give the level of bands 0 to 3 on the first and on every
  // later visit, +drop=1 pulls vc under the low trip once the lock has held, +drop=2 raises
  // early instead, and +force=B forces band B with a restart.
  int first [4] = '{MIDDLE, MIDDLE, MIDDLE, MIDDLE};
  int again [4] = '{MIDDLE, MIDDLE, MIDDLE, MIDDLE};
  int visits [4] = '{0, 0, 0, 0};
  int drop = 0;
  int forced = -1;
  bit dropping = 1'b0;

  // LOOP STAND-IN
  int released = 0;
  logic park_last = 1'b1;
  int level;

  // Visits count from the restart that starts the scenario.
  always @(posedge clk_ctl) begin
    if (dut.restart)
      visits = '{0, 0, 0, 0};
    if (park_last && !park)
      visits[band]++;
    park_last = park;
    released = park ? 0 : released + 1;
    if (released <= FALL_CYCLES)
      level = ABOVE_HIGH;
    else if (dropping && drop == 1)
      level = BELOW_LOW;
    else
      level = visits[band] > 1 ? again[band] : first[band];
    #(1.0);
    vc_low     = level == BELOW_LOW;
    vc_in_low  = level <= INNER_LOW;
    vc_in_high = level >= INNER_HIGH;
    vc_high    = level == ABOVE_HIGH;
    early      = dropping && drop == 2;
  end

  // TRACE
  string last_step = "";

  always @(posedge clk_ctl) begin
    string step;
    #(2.0);
    step = $sformatf("step %s %0d %0d", dut.u_start.state.name(), dut.u_start.band,
                     dut.u_start.fallback);
    if (step != last_step)
      $display("%s", step);
    last_step = step;
  end

  // BUS
  task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr  = address;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge cfg_clk);
    cfg_we   = 1'b0;
    cfg_addr = 2'd1;
  endtask

  task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr = address;
    @(negedge cfg_clk);
    data     = cfg_rdata;
    cfg_addr = 2'd1;
  endtask

  task automatic hold_or_end(output bit ended);
    int cycles = 0;
    ended = 1'b0;
    while (!ended) begin
      @(posedge clk_ctl);
      cycles = lock ? cycles + 1 : 0;
      ended = cycles == HELD_CYCLES || fail;
    end
  endtask

  initial begin
    string text;
    bit ended;
    logic [7:0] status;

    if ($value$plusargs("first=%s", text))
      for (int index = 0; index < 4; index++)
        first[index] = int'(text[index]) - 48;
    if ($value$plusargs("again=%s", text))
      for (int index = 0; index < 4; index++)
        again[index] = int'(text[index]) - 48;
    void'($value$plusargs("drop=%d", drop));
    void'($value$plusargs("force=%d", forced));

    repeat (3) @(posedge clk_ctl);
    rst_n = 1'b1;
    repeat (4) @(posedge cfg_clk);
    write_reg(2'd3, 8'h03);   // W = 8
    if (forced >= 0)
      write_reg(2'd0, {3'b000, 2'(forced), 3'b111});
    else
      write_reg(2'd0, 8'h03);

    hold_or_end(ended);
    if (drop != 0 && lock) begin
      dropping = 1'b1;
      wait (park || fail);
      dropping = 1'b0;
      hold_or_end(ended);
    end

    read_reg(2'd1, status);
    $display("status = %0d", status);
    $display("done");
    $finish(0);
  end

  initial begin
    #(LIMIT_CYCLES * 2.0 * CTL_HALF);
    $display("limit");
    $finish(0);
  end

endmodule
