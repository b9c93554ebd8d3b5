// ----------------------------------------------------------------------------
// lockstep_tb.sv  Controller against the previous trim search, every clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lockstep_tb;

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  localparam int          CLOCKS      = 6_000_000;
  localparam int          PRINT_LIMIT = 20;
  localparam logic [31:0] SEED        = 32'h2f6b_9d31;

  // reference phases
  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] SEARCH      = 3'd2;
  localparam logic [2:0] VERIFY_LOW  = 3'd3;
  localparam logic [2:0] VERIFY_HIGH = 3'd4;

  // stimulus modes
  localparam int CODES_UNIFORM = 0;
  localparam int CODES_MIDDLE  = 1;
  localparam int CODES_EXTREME = 2;
  localparam int CODES_DIE     = 3;
  localparam int VALID_SAMPLE  = 0;
  localparam int VALID_RANDOM  = 1;
  localparam int VALID_FASTEST = 2;
  localparam int VALID_HELD    = 3;

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b0;
  logic       en         = 1'b0;
  logic       trim_start = 1'b0;
  logic       trim_load  = 1'b0;
  logic [4:0] trim_value = '0;
  logic [9:0] code       = 10'd512;
  logic       valid      = 1'b0;

  // live_tag, chop, track, reset, trim, half, prbs_out, chop_tag, busy, done, ok
  logic [15:0] design_out;
  logic [15:0] reference_out;

  controller dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .valid      (valid),
    .chop       (design_out[14]),
    .track      (design_out[13]),
    .reset      (design_out[12]),
    .trim       (design_out[11:7]),
    .half       (design_out[6:5]),
    .prbs_out   (design_out[4]),
    .chop_tag   (design_out[3]),
    .live_tag   (design_out[15]),
    .trim_busy  (design_out[2]),
    .trim_done  (design_out[1]),
    .trim_ok    (design_out[0])
  );

  controller_reference reference (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .trim_start (trim_start),
    .trim_load  (trim_load),
    .trim_value (trim_value),
    .code       (code),
    .valid      (valid),
    .chop       (reference_out[14]),
    .track      (reference_out[13]),
    .reset      (reference_out[12]),
    .trim       (reference_out[11:7]),
    .half       (reference_out[6:5]),
    .prbs_out   (reference_out[4]),
    .chop_tag   (reference_out[3]),
    .live_tag   (reference_out[15]),
    .trim_busy  (reference_out[2]),
    .trim_done  (reference_out[1]),
    .trim_ok    (reference_out[0])
  );

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Random source
  // ---------------------------------------------------------------------------

  logic [31:0] seed_state = SEED;

  // uniform in 0 to limit - 1
  function automatic int draw(input int limit);
    seed_state = seed_state ^ (seed_state << 13);
    seed_state = seed_state ^ (seed_state >> 17);
    seed_state = seed_state ^ (seed_state << 5);
    return int'(seed_state % 32'(limit));
  endfunction

  function automatic bit chance(input int one_in);
    return draw(one_in) == 0;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparison
  // ---------------------------------------------------------------------------

  int failures = 0;
  int clock    = 0;

  function automatic string show(input logic [15:0] value);
    return $sformatf("live_tag %b chop %b track %b reset %b trim %b half %b prbs_out %b chop_tag %b busy %b done %b ok %b",
                     value[15], value[14], value[13], value[12], value[11:7], value[6:5],
                     value[4], value[3], value[2], value[1], value[0]);
  endfunction

  task automatic compare();
    if (design_out !== reference_out) begin
      failures++;
      if (failures <= PRINT_LIMIT) begin
        $display("FAIL clock %0d design    %s", clock, show(design_out));
        $display("FAIL clock %0d reference %s", clock, show(reference_out));
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  int code_mode  = CODES_DIE;
  int valid_mode = VALID_SAMPLE;
  int valid_wait = 0;
  int start_hold = 0;
  int load_hold  = 0;
  int en_hold    = 0;
  int en_delay   = -1;
  int reset_hold = 0;

  // die of the DIE mode, in 1/64 code
  int die_offset = 0;
  int die_gain   = 20;
  int die_noise  = 0;

  logic [9:0] extreme_code = 10'd0;

  function automatic int signed_trim(input logic [4:0] value);
    return value[4] ? -int'(value[3:0]) : int'(value[3:0]);
  endfunction

  // code as the reference's trim and half would move it
  function automatic logic [9:0] die_code();
    int held;
    int cell_sign;
    cell_sign = !reference_out[6] ? 0 : (reference_out[5] ? 1 : -1);
    held = die_offset - signed_trim(reference_out[11:7]) * die_gain + cell_sign * die_gain / 2;
    if (die_noise > 0)
      held = held + draw(2 * die_noise + 1) - die_noise;
    held = 512 + (held >>> 6);
    return (held < 0) ? 10'd0 : (held > 1023) ? 10'd1023 : 10'(held);
  endfunction

  function automatic logic [9:0] next_code();
    case (code_mode)
      CODES_UNIFORM: return 10'(draw(1024));
      CODES_MIDDLE:  return 10'(510 + draw(4));
      CODES_EXTREME: return chance(8) ? ~extreme_code : extreme_code;
      default:       return die_code();
    endcase
  endfunction

  task automatic choose_modes();
    int span;
    code_mode  = draw(4);
    valid_mode = draw(4);
    die_gain   = 10 + draw(31);
    span       = 17 * die_gain + 64;
    die_offset = draw(2 * span + 1) - span;
    die_noise  = chance(2) ? 0 : draw(65);
    extreme_code = chance(2) ? 10'd0 : 10'd1023;
  endtask

  // clocks that valid keeps its new level, less one
  function automatic int valid_length(input logic level);
    case (valid_mode)
      VALID_SAMPLE:  return level ? 0 : 18;
      VALID_RANDOM:  return level ? draw(3) : draw(24);
      VALID_FASTEST: return 0;
      default:       return draw(30);
    endcase
  endfunction

  task automatic drive();

    // resets, a few per run
    if (reset_hold > 0) begin
      reset_hold--;
      rst_n = (reset_hold == 0);
    end else if (chance(150_000)) begin
      rst_n      = 1'b0;
      reset_hold = 1 + draw(4);
    end

    // en drops, some aimed at the clocks around the last sample of a step
    if (en_delay < 0 && en && !valid && valid_wait <= 1
        && reference.u_trim_search.phase != IDLE && reference.u_trim_search.last_sample
        && !reference.u_trim_search.sample_valid && chance(40))
      en_delay = draw(4);
    if (en_delay == 0) begin
      en      = 1'b0;
      en_hold = 1 + draw(40);
    end
    if (en_delay >= 0)
      en_delay--;
    if (en_hold > 0) begin
      en_hold--;
      en = (en_hold == 0);
    end else if (chance(20_000)) begin
      en      = 1'b0;
      en_hold = chance(4) ? 1 : 1 + draw(300);
    end

    // starts, mostly while idle
    if (start_hold > 0) begin
      start_hold--;
      trim_start = (start_hold > 0);
    end else if ((!reference_out[2] && chance(40)) || chance(3000)) begin
      trim_start = 1'b1;
      start_hold = 1 + draw(3);
      if (!reference_out[2])
        choose_modes();
    end

    // loads at any time
    if (load_hold > 0) begin
      load_hold--;
      trim_load = (load_hold > 0);
    end else if (chance(500)) begin
      trim_load  = 1'b1;
      trim_value = 5'(draw(32));
      load_hold  = 1 + draw(2);
    end

    // valid and the code it carries
    if (valid_wait > 0) begin
      valid_wait--;
    end else begin
      valid      = !valid;
      valid_wait = valid_length(valid);
      if (valid)
        code = next_code();
    end
    if (chance(5000))
      code_mode = draw(4);
    if (chance(5000))
      valid_mode = draw(4);
    if (!valid && chance(10))
      code = 10'(draw(1024));
  endtask

  // ---------------------------------------------------------------------------
  // Coverage of the reference
  // ---------------------------------------------------------------------------

  int resets          = 0;
  int whole_trims     = 0;
  int passed_trims    = 0;
  int aborts          = 0;
  int decision_aborts = 0;
  int zero_sums       = 0;
  int full_sums       = 0;
  int live_edges      = 0;
  int low_clamps      = 0;
  int high_clamps     = 0;
  int saturations     = 0;
  logic ok_last       = 1'b0;
  logic rst_last      = 1'b1;

  always @(posedge clk) begin
    if (rst_n && reference.u_trim_search.phase != IDLE) begin
      if (!reference.u_trim_search.en) begin
        aborts++;
        if (reference.u_trim_search.decide)
          decision_aborts++;
      end else if (reference.u_trim_search.decide) begin
        if (reference.u_trim_search.sum == 16'sd0)
          zero_sums++;
        if (reference.u_trim_search.sum == 16'sd16368 || reference.u_trim_search.sum == -16'sd16368)
          full_sums++;
        case (reference.u_trim_search.phase)
          SEARCH: begin
            if (reference.u_trim_search.trial_bit == 4'b1000
                && (reference.u_trim_search.live_move == 16'sd62 || reference.u_trim_search.live_move == 16'sd64
                    || reference.u_trim_search.live_move == 16'sd96 || reference.u_trim_search.live_move == 16'sd98))
              live_edges++;
            if (reference.u_trim_search.trial_bit == 4'b0001 && reference.u_trim_search.result_low < -6'sd15)
              low_clamps++;
          end
          VERIFY_LOW:
            if (reference.u_trim_search.result_high > 6'sd15)
              high_clamps++;
          VERIFY_HIGH: begin
            whole_trims++;
            if (reference.u_trim_search.saturated)
              saturations++;
          end
          default: ;
        endcase
      end
    end
    if (reference_out[0] && !ok_last)
      passed_trims++;
    if (!rst_n && rst_last)
      resets++;
    ok_last  = reference_out[0];
    rst_last = rst_n;
  end

  task automatic require_count(input string name, input int count, input int least);
    $display("%-16s = %0d", name, count);
    if (count < least) begin
      failures++;
      $display("FAIL coverage %s %0d below %0d", name, count, least);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    en    = 1'b1;

    for (clock = 0; clock < CLOCKS; clock++) begin
      @(negedge clk);
      compare();
      drive();
    end

    $display("clocks           = %0d", CLOCKS);
    require_count("resets", resets, 5);
    require_count("whole_trims", whole_trims, 1000);
    require_count("passed_trims", passed_trims, 50);
    require_count("aborts", aborts, 200);
    require_count("decision_aborts", decision_aborts, 10);
    require_count("zero_sums", zero_sums, 100);
    require_count("full_sums", full_sums, 100);
    require_count("live_edges", live_edges, 20);
    require_count("low_clamps", low_clamps, 10);
    require_count("high_clamps", high_clamps, 10);
    require_count("saturations", saturations, 10);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "LOCKSTEP FAIL");
    $display("LOCKSTEP PASS");
    $finish;
  end

endmodule
