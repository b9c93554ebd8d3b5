// ----------------------------------------------------------------------------
// trim_search.sv  Offset trim search, checks and code register
// ----------------------------------------------------------------------------

module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] load_value,
  input  logic       sample_valid,
  input  logic [9:0] code,
  output logic [4:0] trim,
  output logic [1:0] half,
  output logic       busy,
  output logic       done,
  output logic       ok
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam int SETTLE_SAMPLES = 2;
  localparam int SEARCH_SAMPLES = 16;
  localparam int VERIFY_SAMPLES = 8;

  // The 4 mV trial less the 0.25 mV cell is 2.4 LSB, so it must move a
  // 16-sample sum by 32 to 48 codes, which is 64 to 96 on the 2*code-1023 scale.
  localparam logic [7:0] LIVE_MIN = 8'd64;
  localparam logic [7:0] LIVE_MAX = 8'd96;

  localparam logic [1:0] CELL_OFF      = 2'b00;
  localparam logic [1:0] CELL_POSITIVE = 2'b10;  // shifts the offset by -0.25 mV
  localparam logic [1:0] CELL_NEGATIVE = 2'b11;  // shifts the offset by +0.25 mV

  typedef enum logic [2:0] {
    IDLE,
    SIGN,
    SEARCH,
    VERIFY_LOW,
    VERIFY_HIGH
  } phase_t;

  // ---------------------------------------------------------------------------
  // Byte adders
  // ---------------------------------------------------------------------------

  // The upper nibble is added for both carries and selected by the lower
  // one, because a plain 8-bit add is too slow at the slow corner.
  function automatic logic [8:0] add_byte(input logic [7:0] a,
                                          input logic [7:0] b,
                                          input logic       carry);
    logic [4:0] lower;
    logic [4:0] upper;
    logic [4:0] upper_carry;
    lower       = {1'b0, a[3:0]} + {1'b0, b[3:0]} + {4'd0, carry};
    upper       = {1'b0, a[7:4]} + {1'b0, b[7:4]};
    upper_carry = {1'b0, a[7:4]} + {1'b0, b[7:4]} + 5'd1;
    return {lower[4] ? upper_carry : upper, lower[3:0]};
  endfunction

  // ---------------------------------------------------------------------------
  // Verify codes in sign and magnitude
  // ---------------------------------------------------------------------------

  // {half, trim} one step below the code; -16 becomes -15 with the cell
  function automatic logic [6:0] step_down(input logic       negative,
                                           input logic [3:0] magnitude);
    if (!negative)
      return (magnitude == 4'd0) ? {CELL_OFF, 5'b10001} : {CELL_OFF, 1'b0, magnitude - 4'd1};
    if (magnitude == 4'd15)
      return {CELL_NEGATIVE, 5'b11111};
    return {CELL_OFF, 1'b1, magnitude + 4'd1};
  endfunction

  // {half, trim} one step above the code; +16 becomes +15 with the cell
  function automatic logic [6:0] step_up(input logic       negative,
                                         input logic [3:0] magnitude);
    if (!negative)
      return (magnitude == 4'd15) ? {CELL_POSITIVE, 5'b01111} : {CELL_OFF, 1'b0, magnitude + 4'd1};
    if (magnitude <= 4'd1)
      return {CELL_OFF, 1'b0, 4'd1 - magnitude};
    return {CELL_OFF, 1'b1, magnitude - 4'd1};
  endfunction

  // minus zero is written as zero
  function automatic logic [4:0] final_code(input logic       negative,
                                            input logic [3:0] magnitude);
    return {negative && (magnitude != 4'd0), magnitude};
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  phase_t                phase;
  logic [4:0]            count;
  logic [7:0]            sum_low;
  logic                  sum_carry;
  logic [7:0]            sum_high;
  logic [7:0]            move_low;
  logic                  move_carry;
  logic [7:0]            move_high;
  logic                  negative;
  logic [3:0]            magnitude;
  logic [3:0]            trial_bit;
  logic [4:0]            saved;
  logic                  live_ok;
  logic                  low_ok;
  logic                  saturated;
  logic                  decide;

  // ---------------------------------------------------------------------------
  // Sample sums
  // ---------------------------------------------------------------------------

  // A sum is held as 256 * (high + carry) + low. The low byte's carry is
  // added into the high byte on the next clock, so no add is longer than
  // 8 bits. Every sum stays within +-16368.
  //
  // The sum is written on every clock, which keeps multiplexers off the
  // adder's output. A sample is added unless a decision is pending, and the
  // old sum is dropped up to the first sample after the settling ones. Sums
  // taken while idle or aborting are never read.
  logic [11:0]           term;
  logic [11:0]           negative_term;
  logic                  adds;
  logic                  clears;
  logic [11:0]           addend;
  logic [8:0]            low_next;
  logic [7:0]            high_next;
  logic                  positive;
  logic                  last_sample;

  // 2*code - 1023 and its negative, without an adder
  assign term          = {~code[9], ~code[9], code[8:0], 1'b1};
  assign negative_term = {code[9], code[9], ~code[8:0], 1'b1};
  assign adds          = sample_valid && !decide;
  assign clears        = (count <= 5'(SETTLE_SAMPLES));
  assign addend        = adds ? term : 12'd0;
  assign low_next      = add_byte(clears ? 8'd0 : sum_low, addend[7:0], 1'b0);
  assign high_next     = 8'(add_byte(clears ? 8'd0 : sum_high, {{4{addend[11]}}, addend[11:8]},
                                     !clears && sum_carry));

  // The move is the bit-8 trial's sum less the sign step's. It is read only
  // in the last verify step, so its term is registered first.
  logic                  move_adds;
  logic [11:0]           move_addend;
  logic [8:0]            move_low_next;
  logic [7:0]            move_high_next;

  assign move_adds      = en && adds && (count >= 5'(SETTLE_SAMPLES))
                        && (phase == SIGN || (phase == SEARCH && trial_bit == 4'b1000));
  assign move_low_next  = add_byte((phase == IDLE) ? 8'd0 : move_low, move_addend[7:0], 1'b0);
  assign move_high_next = 8'(add_byte((phase == IDLE) ? 8'd0 : move_high,
                                      {{4{move_addend[11]}}, move_addend[11:8]},
                                      (phase != IDLE) && move_carry));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_low     <= '0;
      sum_carry   <= 1'b0;
      sum_high    <= '0;
      move_addend <= '0;
      move_low    <= '0;
      move_carry  <= 1'b0;
      move_high   <= '0;
    end else begin
      sum_low     <= low_next[7:0];
      sum_carry   <= low_next[8];
      sum_high    <= high_next;
      move_addend <= !move_adds ? 12'd0 : (phase == SIGN) ? negative_term : term;
      move_low    <= move_low_next[7:0];
      move_carry  <= move_low_next[8];
      move_high   <= move_high_next;
    end
  end

  assign last_sample = (phase == SIGN || phase == SEARCH)
                     ? (count == 5'(SETTLE_SAMPLES + SEARCH_SAMPLES - 1))
                     : (count == 5'(SETTLE_SAMPLES + VERIFY_SAMPLES - 1));

  // sum > 0, taken from the split form without resolving the carry
  assign positive = (!sum_high[7] && (sum_high != 8'd0 || sum_carry || sum_low != 8'd0))
                  || (sum_high == 8'hff && sum_carry && sum_low != 8'd0);

  // ---------------------------------------------------------------------------
  // Search decisions
  // ---------------------------------------------------------------------------

  // The next code and cell for either sign of the last sum are registered on
  // every clock, because the state they come from holds for a whole step.
  // The decision then only selects one. A sum of exactly zero reads as
  // negative.
  logic [3:0]            with_bit;
  logic [3:0]            next_bit;
  logic [3:0]            kept_positive;
  logic [3:0]            kept_negative;
  logic [3:0]            kept;
  logic                  passes;
  logic [6:0]            next_positive;
  logic [6:0]            next_negative;

  assign with_bit      = magnitude | trial_bit;
  assign next_bit      = trial_bit >> 1;
  assign kept_positive = negative ? magnitude : with_bit;
  assign kept_negative = negative ? with_bit : magnitude;
  assign kept          = positive ? kept_positive : kept_negative;
  assign passes        = low_ok && live_ok && !saturated;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      next_positive <= '0;
      next_negative <= '0;
    end else begin
      case (phase)
        SIGN: begin
          next_positive <= {CELL_NEGATIVE, 5'b01000};
          next_negative <= {CELL_POSITIVE, 5'b11000};
        end
        SEARCH: begin
          if (trial_bit != 4'b0001) begin
            next_positive <= {half, negative, kept_positive | next_bit};
            next_negative <= {half, negative, kept_negative | next_bit};
          end else begin
            next_positive <= step_down(negative, kept_positive);
            next_negative <= step_down(negative, kept_negative);
          end
        end
        VERIFY_LOW: begin
          next_positive <= step_up(negative, magnitude);
          next_negative <= step_up(negative, magnitude);
        end

        // A positive die at +15 that still reads positive fails on its high
        // sum here. Samples of the two chop states can straddle a code edge
        // and cancel exactly, and that zero sum passes.
        VERIFY_HIGH: begin
          next_positive <= {CELL_OFF, saved};
          next_negative <= {CELL_OFF, passes ? final_code(negative, magnitude) : saved};
        end
        default: begin
          next_positive <= '0;
          next_negative <= '0;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Live check
  // ---------------------------------------------------------------------------

  // The bit-8 trial must move the sum against the sign step by 64 to 96, so
  // the move lies in 64 to 96 for a negative die and in -96 to -64 for a
  // positive one. Both are read from the split form, and the move is fixed
  // long before the verify steps read live_ok.
  logic                  move_above;
  logic                  move_below;

  assign move_above = ((move_high == 8'h00 && !move_carry) || (move_high == 8'hff && move_carry))
                    && move_low >= LIVE_MIN && move_low <= LIVE_MAX;
  assign move_below = ((move_high == 8'hff && !move_carry) || (move_high == 8'hfe && move_carry))
                    && move_low >= 8'(-LIVE_MAX) && move_low <= 8'(-LIVE_MIN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      live_ok <= 1'b0;
    else
      live_ok <= negative ? move_above : move_below;
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      count     <= '0;
      negative  <= 1'b0;
      magnitude <= '0;
      trial_bit <= '0;
      saved     <= '0;
      low_ok    <= 1'b0;
      saturated <= 1'b0;
      decide    <= 1'b0;
      trim      <= '0;
      half      <= CELL_OFF;
      busy      <= 1'b0;
      done      <= 1'b0;
      ok        <= 1'b0;
    end else if (phase == IDLE) begin
      if (start) begin
        phase     <= SIGN;
        count     <= '0;
        low_ok    <= 1'b0;
        saturated <= 1'b0;
        saved     <= trim;
        trim      <= '0;
        half      <= CELL_OFF;
        busy      <= 1'b1;
        done      <= 1'b0;
        ok        <= 1'b0;
      end else if (load) begin
        trim      <= load_value;
      end

    // abort
    end else if (!en) begin
      phase  <= IDLE;
      decide <= 1'b0;
      trim   <= saved;
      half   <= CELL_OFF;
      busy   <= 1'b0;
      done   <= 1'b1;
      ok     <= 1'b0;

    // sample
    end else if (sample_valid && !decide) begin
      if (last_sample) begin
        count  <= '0;
        decide <= 1'b1;
      end else begin
        count  <= count + 5'd1;
      end

    end else if (decide) begin
      decide <= 1'b0;

      {half, trim} <= positive ? next_positive : next_negative;

      case (phase)
        SIGN: begin
          negative  <= !positive;
          magnitude <= '0;
          trial_bit <= 4'b1000;
          phase     <= SEARCH;
        end

        SEARCH: begin
          magnitude <= kept;
          if (trial_bit != 4'b0001)
            trial_bit <= next_bit;
          else
            phase <= VERIFY_LOW;
        end

        // At code 15 the missing step beyond is replaced by the search cell,
        // and a die that still reads its own sign there is saturated.
        VERIFY_LOW: begin
          low_ok    <= positive;
          saturated <= negative && (magnitude == 4'd15) && !positive;
          phase     <= VERIFY_HIGH;
        end

        VERIFY_HIGH: begin
          phase <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
          ok    <= passes && !positive;
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
