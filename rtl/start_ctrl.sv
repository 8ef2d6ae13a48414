// Start state machine: park, release, band steps, lock and failure.
module start_ctrl #(
  parameter logic [7:0] CTRL_INIT = 8'h01
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       force_en,
  input  logic [1:0] band_force,
  input  logic       preset,
  input  logic       restart,
  input  logic       slower,
  input  logic       inner_low,
  input  logic       above_range,
  input  logic       back,
  input  logic       keep,
  input  logic       found,
  input  logic       lost,
  input  logic       vc_low,
  output logic       trial,
  output logic       kept,
  output logic       waiting,
  output logic       locked,
  output logic       fallback,     // band - 1 was left on vc_in_low alone
  output logic [1:0] band,
  output logic       park,
  output logic       pd_en,
  output logic       lock,
  output logic       fail,
  output logic       fail_high
);

  typedef enum logic [2:0] {
    PARK,
    TRIAL,
    KEPT,
    FORCED,
    LOCKED,
    FAIL,
    FAIL_HIGH,
    RETURN      // parked on the way back to the faster band, which is then kept
  } state_t;

  // A preset in CTRL_INIT starts in the forced band with the line unparked, so that a
  // preset vc survives reset.
  localparam logic INIT_PRESET = CTRL_INIT[0] && CTRL_INIT[2] && CTRL_INIT[5];
  localparam logic [1:0] INIT_BAND = CTRL_INIT[2] ? CTRL_INIT[4:3] : 2'd0;
  localparam state_t INIT_STATE = INIT_PRESET ? FORCED : PARK;
  localparam logic [1:0] PARK_LAST = 2'd3;

  state_t     state;
  state_t     next;
  logic [1:0] next_band;
  logic [1:0] park_count;
  logic [1:0] next_count;
  logic       next_fallback;
  logic [1:0] start_band;
  logic       skip_park;
  logic       lost_low;

  assign start_band = force_en ? band_force : 2'd0;
  assign skip_park  = force_en && preset;
  assign lost_low   = lost && vc_low && !force_en;
  assign trial      = state == TRIAL;
  assign kept       = state == KEPT;
  assign waiting    = state == KEPT || state == FORCED;
  assign locked     = state == LOCKED;

  // NEXT STATE
  always_comb begin
    next          = state;
    next_band     = band;
    next_count    = 2'd0;
    next_fallback = fallback;

    if (!enable) begin
      next          = PARK;
      next_band     = start_band;
      next_fallback = 1'b0;
    end else if (restart || (state == LOCKED && lost && !lost_low)) begin
      next          = PARK;
      next_band     = start_band;
      next_fallback = 1'b0;
      if (skip_park)
        next = FORCED;
    end else if (state == LOCKED && lost_low) begin
      // A loss on vc_low goes on with the next slower band, as a search would.
      next_fallback = 1'b0;
      if (band == 2'd3) begin
        next = FAIL;
      end else begin
        next      = PARK;
        next_band = band + 2'd1;
      end
    end else begin
      case (state)
        // A forced band written without a restart is taken at the end of the park.
        PARK, RETURN:
          if (skip_park || (park_count == PARK_LAST && force_en)) begin
            next      = FORCED;
            next_band = band_force;
          end else if (park_count == PARK_LAST && state == RETURN) begin
            next = KEPT;
          end else if (park_count == PARK_LAST) begin
            next = TRIAL;
          end else begin
            next_count = park_count + 2'd1;
          end

        // A lock found on the last cycle of the wait for it takes precedence over the timeout.
        TRIAL, KEPT:
          if (state == KEPT && found) begin
            next = LOCKED;
          end else if (slower) begin
            next_fallback = inner_low;
            if (band == 2'd3) begin
              next = FAIL;
            end else begin
              next      = PARK;
              next_band = band + 2'd1;
            end
          end else if (above_range) begin
            next = FAIL_HIGH;
          end else if (back) begin
            next      = RETURN;
            next_band = band - 2'd1;
          end else if (keep) begin
            next = KEPT;
          end

        FORCED:
          if (found)
            next = LOCKED;

        default: ;
      endcase
    end
  end

  // REGISTERED OUTPUTS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= INIT_STATE;
      band       <= INIT_BAND;
      park_count <= 2'd0;
      fallback   <= 1'b0;
      park       <= !INIT_PRESET;
      pd_en      <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
      fail_high  <= 1'b0;
    end else begin
      state      <= next;
      band       <= next_band;
      park_count <= next_count;
      fallback   <= next_fallback;
      park       <= next == PARK || next == RETURN || next == FAIL || next == FAIL_HIGH;
      pd_en      <= next == TRIAL || next == KEPT || next == FORCED || next == LOCKED;
      lock       <= next == LOCKED;
      fail       <= next == FAIL || next == FAIL_HIGH;
      fail_high  <= next == FAIL_HIGH;
    end
  end

endmodule
