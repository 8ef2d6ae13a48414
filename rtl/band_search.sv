// Search window and band verdicts from the vc monitor flags.
module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trial,        // released, window running
  input  logic       kept,         // band kept by the search, lock not yet found
  input  logic [1:0] band,
  input  logic [3:0] log2_window,
  input  logic       fallback,     // band - 1 was left on vc_in_low alone
  input  logic       vc_low,
  input  logic       vc_high,
  input  logic       vc_in_low,
  input  logic       vc_in_high,
  output logic       slower,       // next slower band, or fail from band 3
  output logic       inner_low,    // slower because vc ended the window under the inner pair
  output logic       above_range,
  output logic       back,         // park, return to band - 1 and keep it
  output logic       keep
);

  logic [16:0] count;
  logic [16:0] window_last;
  logic [16:0] wait_last;
  logic        window_end;
  logic        timeout;

  // WINDOW AND LOCK WAIT
  // One counter runs through the window of W cycles and then through the 4 W cycles that
  // a kept band is given to lock.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if ((trial && !window_end) || (kept && !timeout))
      count <= count + 17'd1;
    else
      count <= '0;
  end

  assign window_last = 17'((18'd1 << log2_window) - 18'd1);
  assign wait_last   = 17'((18'd1 << ({1'b0, log2_window} + 5'd2)) - 18'd1);
  // Compared with >= so that a smaller W written during a trial still ends it.
  assign window_end  = trial && count >= window_last;
  assign timeout     = kept && count >= wait_last;

  // VERDICTS
  // vc_low ends the band at any time before lock, also after the window has closed,
  // because a slow loop can still be falling through the low trip then. A kept band that
  // has not locked within 4 W cycles ends the same way.
  always_comb begin
    slower      = ((trial || kept) && vc_low) || timeout;
    inner_low   = 1'b0;
    above_range = 1'b0;
    back        = 1'b0;
    keep        = 1'b0;
    if (window_end && !vc_low) begin
      if (band == 2'd0 && vc_high) begin
        above_range = 1'b1;
      end else if (band != 2'd0 && vc_high && fallback) begin
        back = 1'b1;
      end else if (band != 2'd0 && vc_in_high) begin
        keep = 1'b1;   // above the inner pair, but the faster band before it has run out
      end else if (band != 2'd3 && vc_in_low) begin
        slower    = 1'b1;
        inner_low = 1'b1;
      end else begin
        keep = 1'b1;
      end
    end
  end

endmodule
