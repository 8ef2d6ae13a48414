// Lock and loss-of-lock counters on the synchronised detector and monitor flags.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       waiting,      // band kept or forced, lock not yet found
  input  logic       locked,
  input  logic [2:0] log2_lock,
  input  logic [2:0] log2_loss,
  input  logic       early,
  input  logic       late,
  input  logic       order_ok,
  input  logic       vc_low,
  input  logic       vc_high,
  output logic       found,
  output logic       lost
);

  logic       good;
  logic [6:0] good_count;
  logic [6:0] bad_count;
  logic [6:0] lock_last;
  logic [6:0] loss_last;

  assign good      = !early && !late && !vc_low && !vc_high && order_ok;
  assign lock_last = 7'((8'd1 << log2_lock) - 8'd1);
  assign loss_last = 7'((8'd1 << log2_loss) - 8'd1);
  assign found     = waiting && good && good_count == lock_last;
  assign lost      = locked && !good && bad_count == loss_last;

  // CONSECUTIVE CYCLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_count <= '0;
      bad_count  <= '0;
    end else begin
      good_count <= (waiting && good && !found) ? good_count + 7'd1 : '0;
      bad_count  <= (locked && !good && !lost) ? bad_count + 7'd1 : '0;
    end
  end

endmodule
