// ----------------------------------------------------------------------------
// die_model.sv  Behavioural die and SAR stand-in for the logic bench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module die_model (
  input  logic       clk,
  input  logic       chop,
  input  logic       track,
  input  logic [4:0] trim,
  input  logic [1:0] half,
  output logic [9:0] code,
  output logic       valid,
  output logic       sample_chop
);

  // ---------------------------------------------------------------------------
  // Die parameters, set by the bench
  // ---------------------------------------------------------------------------

  localparam real LSB_MV        = 1.5625;
  localparam real TRIM_STEP_MV  = 0.5;
  localparam real CELL_MV       = 0.25;
  localparam int  VALID_DELAY   = 7;      // track ends in tick 8, valid in tick 16

  real            raw_offset_mv = 0.0;
  real            input_mv      = 0.0;
  real            gain          = 1.0;
  real            chain_gain    = 1.0;    // 0 for a dead chain
  real            trim_gain     = 1.0;    // trim DAC and search cell step error
  real            noise_mv      = 0.0;    // rms per sample
  real            split_mv      = 0.0;    // offset part that reverses with chop
  longint unsigned noise_state  = 64'h2545_f491_4f6c_dd1d;

  // ---------------------------------------------------------------------------
  // Noise source
  // ---------------------------------------------------------------------------

  // xorshift64* with a fixed seed, so every run draws the same noise
  function automatic real uniform();
    longint unsigned mixed;
    noise_state ^= noise_state >> 12;
    noise_state ^= noise_state << 25;
    noise_state ^= noise_state >> 27;
    mixed = noise_state * 64'h2545_f491_4f6c_dd1d;
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic void reseed(input longint unsigned seed);
    noise_state = (seed == 0) ? 64'h2545_f491_4f6c_dd1d : seed;
  endfunction

  // ---------------------------------------------------------------------------
  // Held voltage and quantizer
  // ---------------------------------------------------------------------------

  function automatic real held_mv();
    real signed_trim;
    real search_cell;
    real signal;
    signed_trim = trim[4] ? -real'(trim[3:0]) : real'(trim[3:0]);
    search_cell = half[1] ? (half[0] ? CELL_MV : -CELL_MV) : 0.0;
    signal      = chop ? -input_mv : input_mv;
    return chain_gain * (gain * signal + raw_offset_mv + (chop ? -split_mv : split_mv)
                         + trim_gain * (search_cell - signed_trim * TRIM_STEP_MV))
           + noise_mv * gaussian();
  endfunction

  function automatic logic [9:0] quantize(input real value_mv);
    int level;
    level = int'($floor(value_mv / LSB_MV)) + 512;
    if (level < 0)    level = 0;
    if (level > 1023) level = 1023;
    return 10'(level);
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling and valid
  // ---------------------------------------------------------------------------

  real  held;
  logic held_chop;
  logic track_prev;
  int   delay;

  initial begin
    code        = 10'd512;
    valid       = 1'b0;
    sample_chop = 1'b0;
    track_prev  = 1'b0;
    delay       = 0;
  end

  // The held value is the one at the last clock of track.
  always @(posedge clk) begin
    track_prev <= track;
    valid      <= 1'b0;

    if (track) begin
      held      = held_mv();
      held_chop = chop;
    end

    if (track_prev && !track)
      delay <= VALID_DELAY;
    else if (delay > 0) begin
      delay <= delay - 1;
      if (delay == 1) begin
        code        <= quantize(held);
        sample_chop <= held_chop;
        valid       <= 1'b1;
      end
    end
  end

endmodule
