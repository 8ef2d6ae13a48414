`include "constants.vams"
`include "disciplines.vams"

module phase_clock(phase, freq, out);
  input phase, freq;
  output out;
  electrical phase, freq, out;

  parameter real vdd = 1.8;
  parameter real sharp = 20;
  parameter real edge_window = 0.002 from (0:0.5);   // cycles either side of a rising edge
  parameter real fine_step = 0.1e-12 from (0:inf);    // s, inside the window
  parameter real coarse_step = 0.1 from (0:inf);      // cycles, between windows

  real p, f, d, gap;

  analog begin
    p = V(phase);
    f = V(freq) * 1e9;
    V(out) <+ vdd / 2 * (1 + tanh(sharp * sin(2 * `M_PI * p)));

    // STEP BOUND
    // As in vcdl_line, so that the reference edge is timed as finely as n8.
    if (f > 0) begin
      d = 1 - (p - floor(p));
      if (d < edge_window || d > 1 - edge_window)
        gap = 0;
      else
        gap = d - edge_window;
      $bound_step(max(min(gap, coarse_step) / f, fine_step));
    end
  end
endmodule
