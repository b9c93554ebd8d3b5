// Reference copy of the previous trim_search design, kept for the lockstep test only.
// ----------------------------------------------------------------------------
// trim_search_reference.sv  Previous trim search, lockstep reference
// ----------------------------------------------------------------------------

module trim_search_reference (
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
  localparam logic signed [15:0] LIVE_MIN = 16'sd64;
  localparam logic signed [15:0] LIVE_MAX = 16'sd96;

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
  // Sign-magnitude helpers
  // ---------------------------------------------------------------------------

  function automatic logic [4:0] to_code(input logic signed [5:0] value);
    return {value < 0, 4'((value < 0) ? -value : value)};
  endfunction

  function automatic logic signed [5:0] to_signed(input logic negative,
                                                  input logic [3:0] magnitude);
    logic signed [5:0] value;
    value = $signed({2'b00, magnitude});
    return negative ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  phase_t                phase;
  logic [4:0]            count;
  logic signed [15:0]    sum;
  logic signed [15:0]    sign_sum;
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

  logic signed [11:0]    term;
  logic signed [15:0]    full_sum;
  logic                  last_sample;
  logic                  reads_sign;
  logic [3:0]            kept;
  logic                  beyond_limit;
  logic signed [15:0]    live_move;
  logic signed [5:0]     result;
  logic signed [5:0]     result_low;
  logic signed [5:0]     result_high;

  assign term         = $signed({1'b0, code, 1'b0}) - 12'sd1023;
  assign full_sum     = sum + 16'(term);
  assign last_sample  = (phase == SIGN || phase == SEARCH)
                      ? (count == 5'(SETTLE_SAMPLES + SEARCH_SAMPLES - 1))
                      : (count == 5'(SETTLE_SAMPLES + VERIFY_SAMPLES - 1));

  // a sum of exactly zero reads as negative
  assign reads_sign   = negative ? (sum <= 0) : (sum > 0);
  assign kept         = reads_sign ? (magnitude | trial_bit) : magnitude;
  assign beyond_limit = (magnitude == 4'd15) && reads_sign;
  assign live_move    = negative ? (sum - sign_sum) : (sign_sum - sum);

  assign result       = to_signed(negative, magnitude);
  assign result_low   = to_signed(negative, kept) - 6'sd1;
  assign result_high  = result + 6'sd1;

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      count     <= '0;
      sum       <= '0;
      sign_sum  <= '0;
      negative  <= 1'b0;
      magnitude <= '0;
      trial_bit <= '0;
      saved     <= '0;
      live_ok   <= 1'b0;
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
        sum       <= '0;
        live_ok   <= 1'b0;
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

    // The last sum is registered first and judged on the next clock, to keep
    // the adder and the comparisons out of one path.
    end else if (sample_valid && !decide) begin
      if (count >= 5'(SETTLE_SAMPLES))
        sum <= full_sum;
      if (last_sample) begin
        count  <= '0;
        decide <= 1'b1;
      end else begin
        count  <= count + 5'd1;
      end

    end else if (decide) begin
      decide <= 1'b0;
      sum    <= '0;

      case (phase)
        SIGN: begin
          negative  <= (sum <= 0);
          sign_sum  <= sum;
          magnitude <= '0;
          trial_bit <= 4'b1000;
          trim      <= {sum <= 0, 4'b1000};
          half      <= (sum <= 0) ? CELL_POSITIVE : CELL_NEGATIVE;
          phase     <= SEARCH;
        end

        SEARCH: begin
          magnitude <= kept;
          if (trial_bit == 4'b1000)
            live_ok <= (live_move >= LIVE_MIN) && (live_move <= LIVE_MAX);
          if (trial_bit != 4'b0001) begin
            trial_bit <= trial_bit >> 1;
            trim      <= {negative, kept | (trial_bit >> 1)};
          end else begin
            phase <= VERIFY_LOW;
            if (result_low < -6'sd15) begin
              trim <= to_code(-6'sd15);
              half <= CELL_NEGATIVE;
            end else begin
              trim <= to_code(result_low);
              half <= CELL_OFF;
            end
          end
        end

        // At code 15 the missing step beyond is replaced by the search cell,
        // and a die that still reads its own sign there is saturated.
        VERIFY_LOW: begin
          low_ok    <= (sum > 0);
          saturated <= negative && beyond_limit;
          phase     <= VERIFY_HIGH;
          if (result_high > 6'sd15) begin
            trim <= to_code(6'sd15);
            half <= CELL_POSITIVE;
          end else begin
            trim <= to_code(result_high);
            half <= CELL_OFF;
          end
        end

        // As in the search, a sum of exactly zero reads as negative. Samples
        // of the two chop states can straddle a code edge and cancel exactly.
        VERIFY_HIGH: begin
          phase <= IDLE;
          busy  <= 1'b0;
          done  <= 1'b1;
          half  <= CELL_OFF;
          if (low_ok && (sum <= 0) && live_ok && !saturated
              && !(!negative && beyond_limit)) begin
            trim <= to_code(result);
            ok   <= 1'b1;
          end else begin
            trim <= saved;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
