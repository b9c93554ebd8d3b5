// ----------------------------------------------------------------------------
// ocavo_drive_model.sv  Real-number model of the driver and SAR stand-in
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ocavo_drive_model (
  input  logic       clk,
  input  logic       chop,
  input  logic       track,
  input  logic       reset,
  input  logic [4:0] trim,
  input  logic [1:0] half,
  output logic [9:0] code,
  output logic       valid,
  output logic       sample_chop
);

  // ---------------------------------------------------------------------------
  // Fitted parameters, loaded by load_parameters
  // ---------------------------------------------------------------------------

  real gain_dac      = -1.0;     // input to DAC plates
  real hold_gain     = 0.94;     // DAC plates to held comparator voltage, sign removed
  real hold_offset_v = 0.0;      // held-node offset (switch charge)
  real offset_v      = 0.0;      // amplifier offset after the chopper, input-referred
  real reversing_v   = 0.0;      // offset part d ahead of the chopper
  real trim_step_v   = 0.5e-3;   // input-referred, a code
  real cell_step_v   = 0.25e-3;  // search cell, input-referred
  real slew_v_s      = 200e6;    // differential, V/s
  real unity_hz      = 75e6;
  real pole2_hz      = 230e6;
  real feedthrough   = 0.0;      // share of a target step that kicks the integrator
  real dead_s        = 1e-9;     // chop edge to target change
  real noise_v       = 300e-6;   // sampled noise at the held node, rms (estimate)

  // ---------------------------------------------------------------------------
  // Stimulus and bench knobs
  // ---------------------------------------------------------------------------

  real dc_input_v    = 0.0;      // differential input
  real tone_v        = 0.0;      // tone amplitude, differential peak
  real tone_hz       = 1e6;
  real tone_phase    = 0.0;
  real trim_scale    = 1.0;      // trim DAC and cell step against the fit
  real chain_scale   = 1.0;      // 0 for a dead chain
  real noise_scale   = 1.0;

  localparam real LSB_V       = 1.5625e-3;
  localparam real STEP_S      = 10e-12;
  localparam int  STEPS       = 500;       // one 5 ns clock
  localparam real TWO_PI      = 6.283185307179586;
  localparam int  VALID_DELAY = 7;         // track ends in tick 8, valid in tick 16

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  // one "name value" pair a line, # starts a comment
  function automatic bit load_parameters(input string path);
    int    file;
    int    count;
    int    found;
    string line;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("MODEL ERROR: no parameter file %s", path);
      return 1'b0;
    end
    found = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) begin
        $display("MODEL ERROR: unreadable line in %s: %s", path, line);
        $fclose(file);
        return 1'b0;
      end
      found++;
      case (name)
        "gain_dac":      gain_dac      = value;
        "hold_gain":     hold_gain     = value;
        "hold_offset_v": hold_offset_v = value;
        "offset_v":      offset_v      = value;
        "reversing_v":   reversing_v   = value;
        "trim_step_v":   trim_step_v   = value;
        "cell_step_v":   cell_step_v   = value;
        "slew_v_s":      slew_v_s      = value;
        "unity_hz":      unity_hz      = value;
        "pole2_hz":      pole2_hz      = value;
        "feedthrough":   feedthrough   = value;
        "dead_s":        dead_s        = value;
        "noise_v":       noise_v       = value;
        default: begin
          $display("MODEL ERROR: unknown parameter %s in %s", name, path);
          $fclose(file);
          return 1'b0;
        end
      endcase
    end
    $fclose(file);
    if (found != 13) begin
      $display("MODEL ERROR: %0d parameters in %s, 13 expected", found, path);
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // ---------------------------------------------------------------------------
  // Noise source
  // ---------------------------------------------------------------------------

  longint unsigned noise_state = 64'h2545_f491_4f6c_dd1d;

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
    return radius * $cos(TWO_PI * uniform());
  endfunction

  function automatic void reseed(input longint unsigned seed);
    noise_state = (seed == 0) ? 64'h2545_f491_4f6c_dd1d : seed;
  endfunction

  // ---------------------------------------------------------------------------
  // Target of the DAC plates
  // ---------------------------------------------------------------------------

  function automatic real trim_input_v(input logic [4:0] value, input logic [1:0] search_cell);
    real magnitude;
    real shift;
    magnitude = real'(value[3:0]);
    shift     = (value[4] ? magnitude : -magnitude) * trim_step_v;
    if (search_cell[1])
      shift += (search_cell[0] ? 1.0 : -1.0) * cell_step_v;
    return trim_scale * shift;
  endfunction

  function automatic real input_v(input real time_s);
    return dc_input_v + tone_v * $sin(TWO_PI * tone_hz * time_s + tone_phase);
  endfunction

  // Chop crosses the signal and d, which sit ahead of the chopper. The
  // offset and the trim sit after it.
  function automatic real target_for(input logic crossed, input real input_now,
                                     input logic [4:0] value, input logic [1:0] search_cell);
    real sign;
    sign = crossed ? -1.0 : 1.0;
    return chain_scale * gain_dac
           * (sign * (input_now + reversing_v) + offset_v + trim_input_v(value, search_cell));
  endfunction

  function automatic real target_v(input logic crossed, input real time_s,
                                   input logic [4:0] value, input logic [1:0] search_cell);
    return target_for(crossed, input_v(time_s), value, search_cell);
  endfunction

  // residual offset at the held node, referred to the input
  function automatic real residual_v();
    return offset_v + trim_input_v(trim, half) - hold_offset_v / (hold_gain * gain_dac);
  endfunction

  // ---------------------------------------------------------------------------
  // Settling
  // ---------------------------------------------------------------------------

  // w is the Miller integrator, slewing at slew_v_s, and v the output with the
  // plates. Closed loop 1 / (1 + s / wu + s^2 / (wu p2)), forward Euler.
  real  v          = 0.0;
  real  w          = 0.0;
  real  now_s      = 0.0;
  logic chop_used  = 1'b0;
  logic track_last = 1'b0;
  logic [4:0] trim_used = '0;
  logic [1:0] half_used = '0;

  function automatic void settle_to(input real target);
    v = target;
    w = target;
  endfunction

  // A change of chop or trim reaches the target dead_s after its edge, which
  // may fall in a later clock, so the wait carries over in wait_s.
  logic pending = 1'b0;
  real  wait_s  = 0.0;

  function automatic void advance(input logic crossed, input logic [4:0] value,
                                  input logic [1:0] search_cell, input real edge_s);
    real wu;
    real p2;
    real rate;
    real old_target;
    real new_target;
    real target;
    real tone_sin;
    real tone_cos;
    real turn_sin;
    real turn_cos;
    real input_now;
    real rotated;
    wu = TWO_PI * unity_hz;
    p2 = TWO_PI * pole2_hz;
    if (!pending && !((crossed == chop_used) && (value == trim_used) && (search_cell == half_used))) begin
      pending = 1'b1;
      wait_s  = edge_s;
    end

    // With no tone the target moves only at the change, so it is worked out
    // once a clock and again at the change. The result is the same to the
    // bit, and the controller's bench runs more than three times as fast.
    // A tone turns by the same angle every step, so its sine is carried
    // through the clock by rotation and taken afresh at each clock, which
    // runs the tone records about four times as fast.
    tone_sin  = $sin(TWO_PI * tone_hz * now_s + tone_phase);
    tone_cos  = $cos(TWO_PI * tone_hz * now_s + tone_phase);
    turn_sin  = $sin(TWO_PI * tone_hz * STEP_S);
    turn_cos  = $cos(TWO_PI * tone_hz * STEP_S);
    input_now = dc_input_v + tone_v * tone_sin;
    target    = target_for(chop_used, input_now, trim_used, half_used);
    for (int n = 0; n < STEPS; n++) begin
      if (tone_v != 0.0 && n > 0) begin
        rotated   = tone_sin * turn_cos + tone_cos * turn_sin;
        tone_cos  = tone_cos * turn_cos - tone_sin * turn_sin;
        tone_sin  = rotated;
        input_now = dc_input_v + tone_v * tone_sin;
      end
      if (pending && real'(n) * STEP_S >= wait_s) begin
        old_target = target_for(chop_used, input_now, trim_used, half_used);
        new_target = target_for(crossed, input_now, value, search_cell);
        w         += feedthrough * (new_target - old_target);
        chop_used  = crossed;
        trim_used  = value;
        half_used  = search_cell;
        pending    = 1'b0;
        target     = new_target;
      end else if (tone_v != 0.0) begin
        target = target_for(chop_used, input_now, trim_used, half_used);
      end
      rate   = wu * (target - v);
      if (rate > slew_v_s)  rate = slew_v_s;
      if (rate < -slew_v_s) rate = -slew_v_s;
      v += STEP_S * p2 * (w - v);
      w += STEP_S * rate;
    end
    if (pending)
      wait_s -= real'(STEPS) * STEP_S;
    now_s += real'(STEPS) * STEP_S;
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling and SAR stand-in
  // ---------------------------------------------------------------------------

  real  held_v     = 0.0;
  logic held_chop  = 1'b0;
  logic emptied    = 1'b0;
  int   delay      = 0;

  function automatic logic [9:0] quantize(input real value_v);
    int level;
    level = int'($floor(value_v / LSB_V)) + 512;
    if (level < 0)    level = 0;
    if (level > 1023) level = 1023;
    return 10'(level);
  endfunction

  initial begin
    code        = 10'd512;
    valid       = 1'b0;
    sample_chop = 1'b0;
  end

  // The controller's outputs change on the rising edge, so the model reads
  // them on the falling edge and advances over the whole clock from that
  // rising edge. A sample is the plate voltage where track fell.
  always @(negedge clk) begin
    valid <= 1'b0;

    if (track_last && !track) begin
      held_v    = -hold_gain * v + hold_offset_v + noise_scale * noise_v * gaussian();
      held_chop = chop_used;
      delay    <= VALID_DELAY;
    end else if (delay > 0) begin
      delay <= delay - 1;
      if (delay == 1) begin
        code        <= quantize(held_v);
        sample_chop <= held_chop;
        valid       <= 1'b1;
      end
    end

    // reset leaves the plates at vcm, and the output shares its charge
    // with them when track closes
    if (reset)
      emptied = 1'b1;
    if (!track_last && track && emptied) begin
      v       = 0.0;
      emptied = 1'b0;
    end

    advance(chop, trim, half, track ? dead_s : 0.0);
    track_last = track;
  end

endmodule
