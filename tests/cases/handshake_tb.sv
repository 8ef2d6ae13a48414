// Configuration crossing of kotlane_ctrl under synchroniser skew, in Icarus.
`timescale 1ns / 1ps

module handshake_tb;

  localparam real CTL_HALF = 13.297;    // 37.6 MHz control clock
  localparam real CFG_HALF = 2.5;       // 200 MHz register clock
  localparam int  WRITES = 100;
  localparam int  SPAN = 60;            // cfg_clk cycles, random delay before each write
  localparam int  SETTLE = 12;          // control cycles after each write

  logic clk_ctl = 1'b0;
  logic cfg_clk = 1'b0;
  always #(CTL_HALF) clk_ctl = !clk_ctl;
  always #(CFG_HALF) cfg_clk = !cfg_clk;

  logic       rst_n = 1'b0;
  logic       cfg_we = 1'b0;
  logic [1:0] cfg_addr = 2'd1;
  logic [7:0] cfg_wdata = 8'h00;
  logic [1:0] band;
  logic       park, pd_en, lock, fail;
  logic [7:0] cfg_rdata;

  kotlane_ctrl dut (
    .clk_ctl, .rst_n, .early(1'b0), .late(1'b0), .order_ok(1'b1), .vc_low(1'b0), .vc_high(1'b0),
    .vc_in_low(1'b0), .vc_in_high(1'b0),
    .band, .park, .pd_en, .lock, .fail,
    .cfg_clk, .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata
  );

  // CHECKS
  // On every control edge that acts on a restart, the fields must be those written with it,
  // and the lock and loss fields must be wholly old or wholly new.
  int   seed = 7;
  int   restarts = 0;
  int   violations = 0;
  bit   forcing = 1'b0;
  logic [2:0] lock_field = 3'd3;
  logic [2:0] loss_field = 3'd2;

  always @(negedge clk_ctl) begin
    if (rst_n && dut.restart) begin
      restarts++;
      if (forcing && !(dut.force_en && dut.band_force == 2'd3 && dut.preset))
        violations++;
      if (!forcing && dut.force_en)
        violations++;
    end
    if (rst_n && dut.log2_lock != lock_field && dut.log2_lock != (lock_field ^ 3'd7))
      violations++;
    if (rst_n && dut.log2_loss != loss_field && dut.log2_loss != (loss_field ^ 3'd7))
      violations++;
  end

  task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge cfg_clk);
    cfg_addr  = address;
    cfg_wdata = data;
    cfg_we    = 1'b1;
    @(negedge cfg_clk);
    cfg_we   = 1'b0;
    cfg_addr = 2'd1;
  endtask

  initial begin
    repeat (3) @(posedge clk_ctl);
    rst_n = 1'b1;
    repeat (4) @(posedge cfg_clk);

    for (int write = 0; write < WRITES; write++) begin
      forcing = 1'b0;
      write_reg(2'd0, 8'h03);
      repeat (SETTLE) @(posedge clk_ctl);
      repeat ($unsigned($random(seed)) % SPAN) @(negedge cfg_clk);
      forcing = 1'b1;
      lock_field = lock_field ^ 3'd7;
      loss_field = loss_field ^ 3'd7;
      write_reg(2'd0, 8'h3F);
      write_reg(2'd2, {2'b00, loss_field, lock_field});
      repeat (SETTLE) @(posedge clk_ctl);
      if (band != 2'd3 || park)
        violations++;
    end

    $display("restarts = %0d", restarts);
    $display("violations = %0d", violations);
    $display("done");
    $finish(0);
  end

endmodule
