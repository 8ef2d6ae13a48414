`include "constants.vams"
`include "disciplines.vams"

// Clock at a phase in cycles, rising through vdd/2 at every whole cycle
`define CLOCK(p) (vdd / 2 * (1 + tanh(sharp * sin(2 * `M_PI * (p)))))

module vcdl_line(phase, freq, vc, band0, band1, vsup, dtemp, n0, tap2, tap5, n8, delay, phase8);
  input phase, freq, vc, band0, band1, vsup, dtemp;
  output n0, tap2, tap5, n8, delay, phase8;
  electrical phase, freq, vc, band0, band1, vsup, dtemp, n0, tap2, tap5, n8, delay, phase8;
  electrical vcf, vslow;

  parameter real vdd = 1.8;
  parameter real sharp = 20;
  parameter real bias_tau = 3e-9 from (0:inf);
  parameter real supply = 0;         // relative delay change for a relative change of vsup
  parameter real tc = 0;             // relative delay change per K of dtemp
  parameter real supply_curve = 0;   // relative delay change for the square of the relative change of vsup
  parameter real supply_fast = 0;    // weight of the relative change of vsup through a high-pass
  parameter real supply_tau = 1e-9 from (0:inf);
  parameter real edge_window = 0.002 from (0:0.5);   // cycles either side of a rising edge
  parameter real fine_step = 0.1e-12 from (0:inf);    // s, inside the window
  parameter real coarse_step = 0.1 from (0:inf);      // cycles, between windows

  // LOG CELL DELAY TABLES
  // ln(cell delay / 1 ps) = c0 + c1 vc + c2 vc^2 + c3 vc^3 between lo and hi, and the
  // tangent at either end beyond them.
  parameter real lo0 = 0.55, hi0 = 1.45, a0 = 5, a1 = 0, a2 = 0, a3 = 0;
  parameter real lo1 = 0.55, hi1 = 1.45, b0 = 5, b1 = 0, b2 = 0, b3 = 0;
  parameter real lo2 = 0.55, hi2 = 1.45, c0 = 5, c1 = 0, c2 = 0, c3 = 0;
  parameter real lo3 = 0.55, hi3 = 1.45, d0 = 5, d1 = 0, d2 = 0, d3 = 0;

  real x, lo, hi, k0, k1, k2, k3, vc_end, log_cell, cell_delay, dv, line, f, p, lag, step, gap;
  integer band;

  analog function real poly;
    input x, k0, k1, k2, k3;
    real x, k0, k1, k2, k3;
    poly = k0 + x * (k1 + x * (k2 + x * k3));
  endfunction

  analog function real slope;
    input x, k1, k2, k3;
    real x, k1, k2, k3;
    slope = k1 + x * (2 * k2 + x * 3 * k3);
  endfunction

  // Time in cycles to the next rising-edge window of a phase
  analog function real to_window;
    input p, w;
    real p, w, d;
    begin
      d = 1 - (p - floor(p));
      if (d < w || d > 1 - w)
        to_window = 0;
      else
        to_window = d - w;
    end
  endfunction

  analog begin
    // LINE BIAS POLE
    // A 1 S conductance from vc and bias_tau farads on vcf, so vc itself carries no load
    I(vcf) <+ V(vcf) - V(vc);
    I(vcf) <+ bias_tau * ddt(V(vcf));

    // SUPPLY LOW-PASS
    // V(vsup) less this node is the high-pass of the supply
    I(vslow) <+ V(vslow) - V(vsup);
    I(vslow) <+ supply_tau * ddt(V(vslow));

    // BAND TABLE
    band = (V(band0) > vdd / 2 ? 1 : 0) + (V(band1) > vdd / 2 ? 2 : 0);
    case (band)
      0: begin lo = lo0; hi = hi0; k0 = a0; k1 = a1; k2 = a2; k3 = a3; end
      1: begin lo = lo1; hi = hi1; k0 = b0; k1 = b1; k2 = b2; k3 = b3; end
      2: begin lo = lo2; hi = hi2; k0 = c0; k1 = c1; k2 = c2; k3 = c3; end
      default: begin lo = lo3; hi = hi3; k0 = d0; k1 = d1; k2 = d2; k3 = d3; end
    endcase

    // CELL AND LINE DELAY
    x = V(vcf);
    if (x < lo) begin
      vc_end = lo;
    end else if (x > hi) begin
      vc_end = hi;
    end else begin
      vc_end = x;
    end
    log_cell = poly(vc_end, k0, k1, k2, k3) + slope(vc_end, k1, k2, k3) * (x - vc_end);
    cell_delay = 1e-12 * exp(log_cell);
    dv = V(vsup) / vdd - 1;
    line = 8 * cell_delay * (1 + supply * dv + supply_curve * dv * dv + supply_fast * (V(vsup) - V(vslow)) / vdd)
      * (1 + tc * V(dtemp));

    // OUTPUT PHASES
    // freq is in GHz. A stopped reference has freq 0, so every output holds.
    // delay (in ns) and phase8 are for the measurements only.
    f = V(freq) * 1e9;
    p = V(phase);
    lag = f * line;
    V(n0) <+ `CLOCK(p);
    V(tap2) <+ `CLOCK(p - lag * 2 / 8);
    V(tap5) <+ `CLOCK(p - lag * 5 / 8);
    V(n8) <+ `CLOCK(p - lag);
    V(delay) <+ line * 1e9;
    V(phase8) <+ p - lag;

    // STEP BOUND
    // The rising edge of n8 is crossed in steps of fine_step, so the bridge that times it
    // adds at most that much jitter. Between edges the step grows up to the next window.
    // The taps are sampled far from their edges and need no bound.
    if (f > 0) begin
      gap = to_window(p - lag, edge_window);
      step = max(min(gap, coarse_step) / f, fine_step);
      $bound_step(step);
    end
  end
endmodule
