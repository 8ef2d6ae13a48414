// Lock and loss of lock of lock_detect with order_ok low, the harmonic check's verdict.
`timescale 1ns / 1ps

module lock_detect_tb;

  localparam int RUN_CYCLES = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       waiting = 1'b0;
  logic       locked = 1'b0;
  logic       order_ok = 1'b0;
  logic       found, lost;
  int         found_count = 0;
  int         lost_count = 0;

  always #5 clk = !clk;

  lock_detect dut (
    .clk, .rst_n, .waiting, .locked,
    .log2_lock(3'd3), .log2_loss(3'd2),
    .early(1'b0), .late(1'b0), .order_ok,
    .vc_low(1'b0), .vc_high(1'b0),
    .found, .lost
  );

  always @(posedge clk) begin
    if (found)
      found_count <= found_count + 1;
    if (lost)
      lost_count <= lost_count + 1;
  end

  task automatic run(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  initial begin
    run(2);
    rst_n = 1'b1;

    // WAITING, EDGES PAIRED FOR 2T
    waiting = 1'b1;
    run(RUN_CYCLES);
    $display("found_without_order_ok = %0d", found_count);

    // WAITING, RIGHT COUNT
    order_ok = 1'b1;
    found_count = 0;
    run(12);
    $display("found_with_order_ok = %0d", found_count);

    // LOCKED, ORDER LOST
    waiting = 1'b0;
    locked = 1'b1;
    run(RUN_CYCLES);
    $display("lost_with_order_ok = %0d", lost_count);
    order_ok = 1'b0;
    run(8);
    $display("lost_without_order_ok = %0d", lost_count);
    $display("done");
    $finish(0);
  end

endmodule
