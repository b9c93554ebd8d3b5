// ----------------------------------------------------------------------------
// prbs.sv  PRBS-15 generator, one step a sample
// ----------------------------------------------------------------------------

module prbs #(
  // 786 steps past all ones, so chop changes often from the first sample on
  parameter logic [14:0] SEED = 15'h1243
) (
  input  logic clk,
  input  logic rst_n,
  input  logic step,
  output logic bit_out,
  output logic bit_next
);

  logic [14:0] state;

  // x^15 + x^14 + 1, newest bit in state[0]
  assign bit_next = state[14] ^ state[13];
  assign bit_out  = state[0];

  // An all-zero state would lock the register, so it is reloaded with the
  // seed. It cannot occur from the seed, but an upset could put it there.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (state == '0)
      state <= SEED;
    else if (step)
      state <= {state[13:0], bit_next};
  end

endmodule
