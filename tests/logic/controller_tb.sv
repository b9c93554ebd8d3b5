// ----------------------------------------------------------------------------
// controller_tb.sv  Self-checking testbench of the controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module controller_tb;

  // ---------------------------------------------------------------------------
  // Harness
  // ---------------------------------------------------------------------------

  localparam int  TICKS         = 20;
  localparam int  TRIM_LIMIT    = 400 * TICKS;   // clocks allowed for one trim
  localparam real TOLERANCE_MV  = 1e-3;          // settling left in a held sample
  localparam real TRIMMED_LIMIT = 0.8;           // trimmed offset limit, mV
  localparam real LSB_MV        = 1.5625;

  // first 32 bits of x^15 + x^14 + 1 from the seed, bit 0 first
  localparam logic [31:0] PRBS_HEAD   = 32'hdcb6_d1b6;
  localparam logic [14:0] PRBS_SEED   = 15'h1243;
  localparam int          PRBS_PERIOD = 32767;

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b0;
  logic       en         = 1'b0;
  logic       trim_start = 1'b0;
  logic       trim_load  = 1'b0;
  logic [4:0] trim_value = '0;
  logic [9:0] code;
  logic       valid;
  logic       chop;
  logic       track;
  logic       reset;
  logic [4:0] trim;
  logic [1:0] half;
  logic       prbs_out;
  logic       chop_tag;
  logic       live_tag;
  logic       trim_busy;
  logic       trim_done;
  logic       trim_ok;
  logic       sample_chop;

  controller dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .valid      (valid),
    .chop       (chop),
    .track      (track),
    .reset      (reset),
    .trim       (trim),
    .half       (half),
    .prbs_out   (prbs_out),
    .chop_tag   (chop_tag),
    .live_tag   (live_tag),
    .trim_busy  (trim_busy),
    .trim_done  (trim_done),
    .trim_ok    (trim_ok)
  );

  ocavo_drive_model model (
    .clk         (clk),
    .chop        (chop),
    .track       (track),
    .reset       (reset),
    .trim        (trim),
    .half        (half),
    .code        (code),
    .valid       (valid),
    .sample_chop (sample_chop)
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Failures and misses
  // ---------------------------------------------------------------------------

  int    failures   = 0;
  string case_name  = "start";
  int    case_failures [string];
  string missed [$];

  task automatic fail(input string message);
    failures++;
    if (!case_failures.exists(case_name)) begin
      case_failures[case_name] = 0;
      missed.push_back(case_name);
    end
    case_failures[case_name]++;
    $display("FAIL %s", message);
  endtask

  task automatic start_case(input string name);
    case_name = name;
  endtask

  // ---------------------------------------------------------------------------
  // Model at tt
  // ---------------------------------------------------------------------------

  real tt_offset_v;
  real tt_reversing_v;
  real bound_mv;

  // Noise-free search resolution from the model's own steps: a die ends
  // within -cell to step - cell of zero on the side of its sign.
  task automatic load_model();
    string parameters;
    real   cell_mv;
    real   step_mv;
    if (!$value$plusargs("params=%s", parameters)) begin
      $display("BENCH ERROR: no +params= file");
      $fatal(1);
    end
    if (!model.load_parameters(parameters)) begin
      $display("BENCH ERROR: parameters not loaded from %s", parameters);
      $fatal(1);
    end
    tt_offset_v    = model.offset_v;
    tt_reversing_v = model.reversing_v;
    step_mv        = model.trim_step_v * 1e3;
    cell_mv        = model.cell_step_v * 1e3;
    bound_mv       = (cell_mv > step_mv - cell_mv) ? cell_mv : step_mv - cell_mv;
    nominal_die();
    $display("model: %s, trim step %.4f mV, cell %.4f mV, hold gain %.4f, held noise %.1f uV, bound %.4f mV",
             parameters, step_mv, cell_mv, model.hold_gain, model.noise_v * 1e6, bound_mv);
  endtask

  // Every case starts from the tt die without noise and sets what it varies.
  task automatic nominal_die();
    model.offset_v    = tt_offset_v;
    model.reversing_v = tt_reversing_v;
    model.trim_scale  = 1.0;
    model.chain_scale = 1.0;
    model.noise_scale = 0.0;
  endtask

  // bit-8 trial less the cell, in LSB at the quantizer
  function automatic real trial_move_lsb();
    return (8.0 * model.trim_step_v - model.cell_step_v) * model.trim_scale * model.chain_scale
           * model.hold_gain * (model.gain_dac < 0.0 ? -model.gain_dac : model.gain_dac) * 1e3 / LSB_MV;
  endfunction

  function automatic int signed_code(input logic [4:0] value);
    return value[4] ? -int'(value[3:0]) : int'(value[3:0]);
  endfunction

  function automatic string code_text(input logic [4:0] value);
    return $sformatf("%0d", signed_code(value));
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  task automatic load_code(input logic [4:0] value);
    @(negedge clk);
    trim_value = value;
    trim_load  = 1'b1;
    @(negedge clk);
    trim_load  = 1'b0;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
  endtask

  // waits for valid pulses, giving up after a clock count
  task automatic wait_samples(input int count);
    int seen;
    int clocks;
    seen   = 0;
    clocks = 0;
    while (seen < count && clocks < (count + 2) * TICKS) begin
      @(negedge clk);
      clocks++;
      if (valid)
        seen++;
    end
  endtask

  // runs one trim from start to done and reports the valid pulses it took
  task automatic run_trim(output bit finished, output int used_samples);
    int clocks;
    pulse_start();
    clocks       = 0;
    used_samples = 0;
    while (!trim_busy && clocks < 5) begin
      @(negedge clk);
      clocks++;
    end
    while (trim_busy && clocks < TRIM_LIMIT) begin
      @(negedge clk);
      clocks++;
      if (valid)
        used_samples++;
    end
    finished = !trim_busy && trim_done;
  endtask

  // residual referred to the input, with the model's trim step and hold offset
  task automatic trim_die(input real raw_mv, output bit finished, output real residual_mv);
    int used_samples;
    model.offset_v = raw_mv * 1e-3;
    run_trim(finished, used_samples);
    residual_mv = model.residual_v() * 1e3;
  endtask

  function automatic bit outside(input real residual_mv, input real limit_mv);
    return residual_mv > limit_mv + TOLERANCE_MV || residual_mv < -limit_mv - TOLERANCE_MV;
  endfunction

  // ---------------------------------------------------------------------------
  // Phase monitor
  // ---------------------------------------------------------------------------

  // Checks every sample once it has seen a track rise: 20 ticks, track in
  // ticks 0-7, reset in tick 19 only, chop changing only at tick 0. It
  // stands down while en or rst_n is low and picks up at the next track rise.
  bit   phase_check = 1'b0;
  int   since_rise  = -1;
  logic track_last;
  logic chop_last;
  logic reset_last;

  always @(posedge clk) begin
    if (!phase_check || !en || !rst_n) begin
      since_rise = -1;
    end else begin
      if (track && !track_last) begin
        if (since_rise >= 0 && since_rise != TICKS - 1)
          fail($sformatf("phase: sample of %0d ticks at %0t", since_rise + 1, $time));
        if (!reset_last)
          fail($sformatf("phase: track rose without reset before it at %0t", $time));
        since_rise = 0;
      end else if (since_rise >= 0) begin
        since_rise++;
      end

      if (since_rise >= 0) begin
        if (track !== (since_rise <= 7))
          fail($sformatf("phase: track %b in tick %0d at %0t", track, since_rise, $time));
        if (reset !== (since_rise == TICKS - 1))
          fail($sformatf("phase: reset %b in tick %0d at %0t", reset, since_rise, $time));
        if (since_rise != 0 && chop !== chop_last)
          fail($sformatf("phase: chop moved in tick %0d at %0t", since_rise, $time));
      end
    end
    track_last = track;
    chop_last  = chop;
    reset_last = reset;
  end

  // ---------------------------------------------------------------------------
  // Chop tag monitor
  // ---------------------------------------------------------------------------

  // The model raises valid on a falling edge and the controller loads the
  // tag on the next rising edge, so the tag is compared on the falling edge
  // that still reads valid high, and must not move at any other time. A
  // valid left over from a sample tracked before rst_n is not compared.
  bit   tag_check   = 1'b0;
  bit   tag_armed   = 1'b0;
  logic tag_last    = 1'b0;
  int   tag_checked = 0;

  always @(negedge clk) begin
    if (!rst_n)
      tag_armed = 1'b0;
    else if (track)
      tag_armed = 1'b1;

    if (tag_check && tag_armed) begin
      if (valid) begin
        tag_checked++;
        if (chop_tag !== sample_chop)
          fail($sformatf("chop_tag %b for a sample held with chop %b at %0t",
                         chop_tag, sample_chop, $time));
      end else if (chop_tag !== tag_last) begin
        fail($sformatf("chop_tag moved without a valid at %0t", $time));
      end
    end
    tag_last = chop_tag;
  end

  // ---------------------------------------------------------------------------
  // Live tag monitor
  // ---------------------------------------------------------------------------

  // A sample is live when track was high for its whole 8 ticks. The tag is
  // compared where chop_tag is, on the falling edge that reads valid high.
  int   track_run    = 0;
  logic live_expect  = 1'b0;
  int   live_checked = 0;
  int   dead_checked = 0;

  always @(negedge clk) begin
    if (track)
      track_run++;
    else if (track_run != 0) begin
      live_expect = (track_run == 8);
      track_run   = 0;
    end

    if (tag_check && tag_armed && valid) begin
      if (live_tag !== live_expect)
        fail($sformatf("live_tag %b for a sample tracked %s at %0t", live_tag,
                       live_expect ? "whole" : "short", $time));
      if (live_expect)
        live_checked++;
      else
        dead_checked++;
    end
  end

  // ---------------------------------------------------------------------------
  // PRBS
  // ---------------------------------------------------------------------------

  task automatic check_prbs();
    bit          observed [PRBS_PERIOD + 64];
    logic [14:0] history;
    logic [14:0] first_window;
    logic [14:0] window;
    int          period;
    int          mismatches;

    en = 1'b1;
    apply_reset();
    phase_check = 1'b1;

    // one bit per sample, read at each track rise
    for (int n = 0; n < PRBS_PERIOD + 64; n++) begin
      @(posedge track);
      @(negedge clk);
      observed[n] = prbs_out;
      if (chop !== prbs_out && n < 64)
        fail($sformatf("prbs: chop %b differs from prbs_out %b in sample %0d", chop, prbs_out, n));
      if (n == 200)
        tag_check = 1'b1;
    end

    for (int n = 0; n < 32; n++)
      if (observed[n] !== PRBS_HEAD[n])
        fail($sformatf("prbs: bit %0d is %b, expected %b", n, observed[n], PRBS_HEAD[n]));

    // b[n] = b[n-14] xor b[n-15], started from the seed
    history    = PRBS_SEED;
    mismatches = 0;
    for (int n = 0; n < PRBS_PERIOD + 64; n++) begin
      bit expected;
      expected = history[13] ^ history[14];
      history  = {history[13:0], expected};
      if (observed[n] !== expected)
        mismatches++;
    end
    if (mismatches != 0)
      fail($sformatf("prbs: %0d bits differ from the reference", mismatches));

    // period from the first repeat of the opening 15-bit window
    period = 0;
    for (int n = 0; n < 15; n++)
      first_window[n] = observed[n];
    for (int start = 1; start + 15 <= PRBS_PERIOD + 64 && period == 0; start++) begin
      for (int n = 0; n < 15; n++)
        window[n] = observed[start + n];
      if (window == first_window)
        period = start;
    end
    if (period != PRBS_PERIOD)
      fail($sformatf("prbs: period %0d, expected %0d", period, PRBS_PERIOD));

    $display("prbs: %0d samples, period %0d, %0d reference mismatches",
             PRBS_PERIOD + 64, period, mismatches);
  endtask

  // ---------------------------------------------------------------------------
  // Power-down and wake
  // ---------------------------------------------------------------------------

  task automatic check_parked(input int count, input string label);
    int bad;
    bad = 0;
    for (int n = 0; n < count; n++) begin
      @(negedge clk);
      if (chop !== 1'b0 || track !== 1'b0 || reset !== 1'b1)
        bad++;
    end
    if (bad != 0)
      fail($sformatf("%s: outputs moved in %0d of %0d clocks with en low", label, bad, count));
  endtask

  // two synchronizer clocks, the wake count and the clock that raises track
  localparam int WAKE_FIRST = 2 + 16 + 1;

  task automatic check_wake();
    int waited;
    int worst_wait;
    int best_wait;
    worst_wait = 0;
    best_wait  = 1000;
    for (int offset = 0; offset < TICKS; offset++) begin
      phase_check = 1'b0;
      en          = 1'b0;
      cycles(3);
      check_parked(40 + offset, $sformatf("wake %0d", offset));

      en          = 1'b1;
      phase_check = 1'b1;
      waited      = 0;
      while (!track && waited < 3 * TICKS) begin
        if (chop !== 1'b0 || reset !== 1'b1)
          fail($sformatf("wake %0d: outputs moved before the first track", offset));
        @(negedge clk);
        waited++;
      end
      if (!track)
        fail($sformatf("wake %0d: no track within %0d clocks", offset, 3 * TICKS));
      else if (waited < WAKE_FIRST || waited > WAKE_FIRST + TICKS - 1)
        fail($sformatf("wake %0d: first track %0d clocks after en, expected %0d to %0d",
                       offset, waited, WAKE_FIRST, WAKE_FIRST + TICKS - 1));
      if (waited > worst_wait)
        worst_wait = waited;
      if (waited < best_wait)
        best_wait = waited;
      cycles(3 * TICKS);
    end
    $display("wake: %0d phases, first track %0d to %0d clocks after en", TICKS, best_wait, worst_wait);
  endtask

  // ---------------------------------------------------------------------------
  // Trim cases
  // ---------------------------------------------------------------------------

  task automatic expect_trimmed(input real raw_mv, input string label, input bit verbose);
    bit  finished;
    real residual_mv;
    trim_die(raw_mv, finished, residual_mv);
    if (!finished || !trim_ok || outside(residual_mv, bound_mv))
      fail($sformatf("%s: raw %.2f mV, done %b, ok %b, code %s, residual %.3f mV",
                     label, raw_mv, trim_done, trim_ok, code_text(trim), residual_mv));
    else if (half !== 2'b00)
      fail($sformatf("%s: search cell left on after the trim", label));
    else if (verbose)
      $display("%s: raw %.2f mV, code %s, residual %.3f mV, ok %b",
               label, raw_mv, code_text(trim), residual_mv, trim_ok);
  endtask

  task automatic expect_failed(input real raw_mv, input logic [4:0] previous, input string label);
    bit  finished;
    real residual_mv;
    load_code(previous);
    trim_die(raw_mv, finished, residual_mv);
    if (!finished || trim_ok || trim !== previous || half !== 2'b00)
      fail($sformatf("%s: done %b, ok %b, code %s, previous %s",
                     label, trim_done, trim_ok, code_text(trim), code_text(previous)));
    else
      $display("%s: raw %.2f mV, trim failed, code %s kept", label, raw_mv, code_text(trim));
  endtask

  task automatic report_trim(input real raw_mv, input string label);
    bit  finished;
    real residual_mv;
    trim_die(raw_mv, finished, residual_mv);
    $display("%s: raw %.2f mV, done %b, ok %b, code %s (reported only)",
             label, raw_mv, trim_done, trim_ok, code_text(trim));
  endtask

  // the trim range is 15 of the model's own steps each way
  task automatic check_sweep();
    real worst_mv;
    real residual_mv;
    real spacing_mv;
    bit  finished;
    int  misses;
    worst_mv   = 0.0;
    misses     = 0;
    spacing_mv = 15.0 * model.trim_step_v * 1e3 / 750.0;
    for (int step = -750; step <= 750; step++) begin
      real raw_mv;
      raw_mv = real'(step) * spacing_mv;
      trim_die(raw_mv, finished, residual_mv);
      if (!finished || !trim_ok || outside(residual_mv, bound_mv)) begin
        misses++;
        fail($sformatf("sweep: raw %.4f mV, done %b, ok %b, code %s, residual %.4f mV",
                       raw_mv, trim_done, trim_ok, code_text(trim), residual_mv));
      end
      if (residual_mv > worst_mv)
        worst_mv = residual_mv;
      if (-residual_mv > worst_mv)
        worst_mv = -residual_mv;
    end
    $display("sweep: 1501 dice from %.3f to %.3f mV, %0d misses, worst |residual| %.4f mV (bound %.4f mV)",
             -750.0 * spacing_mv, 750.0 * spacing_mv, misses, worst_mv, bound_mv);
  endtask

  task automatic check_named();
    real named [10] = '{0.24, -0.24, 0.26, -0.26, 0.70, -0.70, 2.4, 2.99, 3.01, 7.4};
    foreach (named[n])
      expect_trimmed(named[n], "named", 1'b1);
    expect_trimmed(-7.4, "named", 1'b1);
  endtask

  // An input resistor mismatch under the input common-mode current gives an
  // offset part that reverses with chop. The two chop states then quantize
  // apart, and the search resolves the mean only to within that part.
  task automatic check_split();
    localparam real SPLIT_MV = 0.4;
    real worst_mv;
    real residual_mv;
    bit  finished;
    worst_mv = 0.0;
    model.reversing_v = SPLIT_MV * 1e-3;
    for (int step = -30; step <= 30; step++) begin
      real raw_mv;
      raw_mv = real'(step) * 0.1;
      trim_die(raw_mv, finished, residual_mv);
      if (!finished || !trim_ok || outside(residual_mv, bound_mv + SPLIT_MV))
        fail($sformatf("split: raw %.2f mV, done %b, ok %b, code %s, residual %.3f mV",
                       raw_mv, trim_done, trim_ok, code_text(trim), residual_mv));
      if (residual_mv > worst_mv)
        worst_mv = residual_mv;
      if (-residual_mv > worst_mv)
        worst_mv = -residual_mv;
    end
    nominal_die();
    $display("split: 61 dice from -3.0 to +3.0 mV with a %.1f mV chop split, worst |residual| %.4f mV (bound %.4f mV)",
             SPLIT_MV, worst_mv, bound_mv + SPLIT_MV);
  endtask

  // en is dropped in the middle of each step: sign, bits 8 to 1, both verifies
  task automatic check_abort();
    int          drop_after [7] = '{9, 27, 45, 63, 81, 95, 105};
    string       step_name  [7] = '{"sign", "bit 8", "bit 4", "bit 2", "bit 1",
                                    "verify low", "verify high"};
    logic [4:0]  previous;
    int          clocks;
    previous = 5'b10011;
    model.offset_v = 2.4e-3;
    foreach (drop_after[n]) begin
      load_code(previous);
      pulse_start();
      wait_samples(drop_after[n]);
      if (!trim_busy)
        fail($sformatf("abort in %s: trim not running when en fell", step_name[n]));
      en     = 1'b0;
      clocks = 0;
      while (trim_busy && clocks < 10) begin
        @(negedge clk);
        clocks++;
      end
      if (trim_busy || !trim_done || trim_ok || trim !== previous || half !== 2'b00)
        fail($sformatf("abort in %s: busy %b, done %b, ok %b, code %s",
                       step_name[n], trim_busy, trim_done, trim_ok, code_text(trim)));
      cycles(100);
      en = 1'b1;
      cycles(10 * TICKS);
      if (trim_busy || !trim_done || trim_ok || trim !== previous)
        fail($sformatf("abort in %s: status moved after en returned", step_name[n]));
      else
        $display("abort in %s: code %s restored, done %b, ok %b",
                 step_name[n], code_text(trim), trim_done, trim_ok);
    end
  endtask

  task automatic check_restart_ignored();
    bit         finished;
    int         reference_samples;
    int         used_samples;
    int         clocks;
    logic [4:0] reference_code;
    model.offset_v = 2.4e-3;
    run_trim(finished, reference_samples);
    reference_code = trim;

    pulse_start();
    clocks       = 0;
    used_samples = 0;
    while (trim_busy && clocks < TRIM_LIMIT) begin
      @(negedge clk);
      clocks++;
      if (valid) begin
        used_samples++;
        if (used_samples == 30 || used_samples == 80) begin
          trim_start = 1'b1;
          trim_value = 5'b11111;
          trim_load  = 1'b1;
          @(negedge clk);
          trim_start = 1'b0;
          trim_load  = 1'b0;
        end
      end
    end
    if (trim_busy || !trim_ok || trim !== reference_code
        || used_samples < reference_samples - 1 || used_samples > reference_samples + 1)
      fail($sformatf("restart while busy: ok %b, code %s (%s), %0d samples (%0d)",
                     trim_ok, code_text(trim), code_text(reference_code),
                     used_samples, reference_samples));
    else
      $display("restart while busy: ignored, code %s after %0d samples", code_text(trim), used_samples);
  endtask

  task automatic check_code_register();
    bit         finished;
    real        residual_mv;
    logic [4:0] trimmed;

    // rst_n clears
    load_code(5'b01010);
    if (trim !== 5'b01010)
      fail("trim_load: code 10 not loaded");
    apply_reset();
    if (trim !== '0 || half !== '0 || trim_done || trim_ok || trim_busy)
      fail($sformatf("rst_n: code %s, done %b, ok %b left", code_text(trim), trim_done, trim_ok));

    // trim_load restores
    load_code(5'b10110);
    if (trim !== 5'b10110)
      fail($sformatf("trim_load: code %s, expected -6", code_text(trim)));
    else
      $display("rst_n clears the code, trim_load restores code %s", code_text(trim));

    // en toggling holds the result
    trim_die(-3.3, finished, residual_mv);
    trimmed = trim;
    if (!trim_ok)
      fail("en toggle: trim before the toggles failed");
    for (int n = 0; n < 6; n++) begin
      en = 1'b0;
      cycles(7 + 13 * n);
      en = 1'b1;
      cycles(3 + 17 * n);
      if (trim !== trimmed || !trim_ok || !trim_done)
        fail($sformatf("en toggle %0d: code %s, ok %b", n, code_text(trim), trim_ok));
    end
    $display("en toggling holds code %s", code_text(trim));
  endtask

  // ---------------------------------------------------------------------------
  // Noise
  // ---------------------------------------------------------------------------

  // 175 uV rms per held sample leaves verify a window of about +-0.5 mV, so
  // every die that passes must meet the 0.8 mV trimmed limit. Search errors
  // happen only near a decision and stay inside that window, so at least 90%
  // of the dice must still pass. The same holds the model's own tt noise to
  // the same rules.
  task automatic check_noise(input real held_uv, input string label);
    localparam int DICE = 300;
    bit  finished;
    real residual_mv;
    real raw_mv;
    real square_sum;
    real worst_mv;
    int  passed;
    int  beyond;

    model.noise_scale = held_uv * 1e-6 / model.noise_v;
    model.reseed(64'h0cab_05e1_d00d_f00d);
    passed     = 0;
    beyond     = 0;
    square_sum = 0.0;
    worst_mv   = 0.0;
    for (int n = 0; n < DICE; n++) begin
      raw_mv = -7.0 + 0.0467 * real'(n);
      trim_die(raw_mv, finished, residual_mv);
      if (!finished)
        fail($sformatf("%s: raw %.3f mV did not finish", label, raw_mv));
      if (trim_ok) begin
        passed++;
        square_sum += residual_mv * residual_mv;
        if (residual_mv > worst_mv)  worst_mv = residual_mv;
        if (-residual_mv > worst_mv) worst_mv = -residual_mv;
        if (outside(residual_mv, bound_mv))
          beyond++;
        if (residual_mv > TRIMMED_LIMIT || residual_mv < -TRIMMED_LIMIT)
          fail($sformatf("%s: raw %.3f mV passed with residual %.3f mV", label, raw_mv, residual_mv));
      end else begin
        $display("%s: raw %.3f mV, trim failed, code %s", label, raw_mv, code_text(trim));
      end
    end
    nominal_die();

    $display("%s: %.1f uV rms held, %0d of %0d dice trimmed (%.1f%%), residual rms %.3f mV, worst %.3f mV, %0d beyond %.4f mV",
             label, held_uv, passed, DICE, 100.0 * real'(passed) / real'(DICE),
             $sqrt(square_sum / real'(passed > 0 ? passed : 1)), worst_mv, beyond, bound_mv);
    if (passed * 10 < DICE * 9)
      fail($sformatf("%s: only %0d of %0d dice trimmed", label, passed, DICE));
  endtask

  // ---------------------------------------------------------------------------
  // Trim step error
  // ---------------------------------------------------------------------------

  task automatic check_trim_step(input real scale, input bit judged, input string label);
    model.trim_scale = scale;
    $display("%s: trim step x%.1f moves the bit-8 trial by %.2f LSB", label, scale, trial_move_lsb());
    if (judged)
      expect_failed(2.4, 5'b00100, label);
    else
      report_trim(2.4, label);
    nominal_die();
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    load_model();

    start_case("prbs");
    check_prbs();
    en = 1'b0;
    cycles(3);
    start_case("en low");
    check_parked(500, "en low");
    start_case("wake");
    check_wake();

    phase_check = 1'b1;
    en          = 1'b1;
    start_case("named");
    check_named();
    start_case("split");
    check_split();
    start_case("sweep");
    check_sweep();

    start_case("saturated");
    expect_failed(9.0, 5'b00010, "saturated");
    expect_failed(-9.0, 5'b00010, "saturated");
    nominal_die();

    start_case("dead chain");
    model.chain_scale = 0.0;
    expect_failed(3.0, 5'b10001, "dead chain");
    nominal_die();

    // The live check accepts a trial move of 2 to 3 LSB. At 0.4 and 1.8
    // times its fitted value the trim step moves it by about 1 or over 4 LSB,
    // so the trim must fail. At 1.4 times the move is near 3.3 LSB, which
    // the quantizer can read as 3 codes, so that case is only reported.
    start_case("trim step");
    check_trim_step(0.4, 1'b1, "weak trim step");
    check_trim_step(1.8, 1'b1, "strong trim step");
    check_trim_step(1.4, 1'b0, "trim step x1.4");

    start_case("abort");
    check_abort();
    nominal_die();
    start_case("restart while busy");
    check_restart_ignored();
    nominal_die();
    start_case("code register");
    check_code_register();
    nominal_die();

    start_case("noise");
    check_noise(175.0, "noise");
    start_case("noise at tt");
    check_noise(model.noise_v * 1e6, "noise at tt");

    $display("chop_tag: %0d samples checked", tag_checked);
    $display("live_tag: %0d whole and %0d short samples checked", live_checked, dead_checked);
    if (dead_checked == 0)
      fail("live_tag: no short sample was checked");
    foreach (missed[n])
      $display("miss %s: %0d failures", missed[n], case_failures[missed[n]]);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("BENCH PASS");
    $finish;
  end

endmodule
