// ----------------------------------------------------------------------------
// sequencer.sv  Sample ticks and switch phases
// ----------------------------------------------------------------------------

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic chop_next,
  output logic chop,
  output logic track,
  output logic reset,
  output logic sample_start,
  output logic sample_taken
);

  // ---------------------------------------------------------------------------
  // Tick counter
  // ---------------------------------------------------------------------------

  localparam logic [4:0] LAST_TICK  = 5'd19;
  localparam logic [4:0] LAST_TRACK = 5'd7;

  // The driver needs this long after en before a track phase can give a
  // good sample, so the first track phase waits for the count and then for
  // the next sample boundary.
  localparam logic [4:0] WAKE_TICKS = 5'd16;

  logic [4:0] tick;
  logic [4:0] tick_next;
  logic [4:0] wake_count;
  logic       awake;
  logic       active;
  logic       active_next;

  assign sample_start = (tick == LAST_TICK);
  assign tick_next    = sample_start ? '0 : tick + 5'd1;
  assign awake        = (wake_count == WAKE_TICKS);

  // The switches park as soon as en is low, but they only come back at a
  // sample boundary after the wake count, so the first sample after a wake
  // always gets its full track phase on a driver at its operating point.
  assign active_next = en & (active | (sample_start & awake));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      tick <= '0;
    else
      tick <= tick_next;
  end

  // A reset leaves the count complete, so that a driver enabled through
  // rst_n tracks at the first sample boundary. en low restarts the count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      wake_count <= WAKE_TICKS;
    else if (!en)
      wake_count <= '0;
    else if (!awake)
      wake_count <= wake_count + 5'd1;
  end

  // ---------------------------------------------------------------------------
  // Phase outputs
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active       <= 1'b0;
      chop         <= 1'b0;
      track        <= 1'b0;
      reset        <= 1'b1;
      sample_taken <= 1'b0;
    end else begin
      active       <= active_next;
      track        <= active_next & (tick_next <= LAST_TRACK);
      reset        <= ~active_next | (tick_next == LAST_TICK);
      sample_taken <= track & active_next & (tick_next == LAST_TRACK + 5'd1);
      if (!active_next)
        chop <= 1'b0;
      else if (sample_start)
        chop <= chop_next;
    end
  end

endmodule
