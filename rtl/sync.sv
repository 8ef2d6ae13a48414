// Two-flop synchroniser with an asynchronous reset to INIT.
module sync #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] INIT = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] taken;

`ifdef KOTLANE_SYNC_SKEW
  // Simulation only. A bit that has changed is taken one cycle late at random, as a first
  // flop that resolves to the old value would, so every crossing meets its own skew in the
  // benches. The seed comes from the instance path, so runs repeat exactly.
  logic [31:0]      random_state;
  logic [WIDTH-1:0] held;
  logic [WIDTH-1:0] hold;

  function automatic logic [31:0] shuffle(input logic [31:0] value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    return value ^ (value << 5);
  endfunction

  initial begin
    string path;
    path = $sformatf("%m");
    random_state = 32'h9E37_79B9;
    for (int index = 0; index < path.len(); index++)
      random_state = (random_state ^ {24'd0, path[index]}) * 32'h0100_0193;
    if (random_state == 0)
      random_state = 32'd1;
  end

  assign hold  = (d ^ meta) & random_state[WIDTH-1:0] & ~held;
  assign taken = (d & ~hold) | (meta & hold);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= '0;
    end else begin
      held <= hold;
      random_state <= shuffle(random_state);
    end
  end
`else
  assign taken = d;
`endif

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= INIT;
      q    <= INIT;
    end else begin
      meta <= taken;
      q    <= meta;
    end
  end

endmodule
