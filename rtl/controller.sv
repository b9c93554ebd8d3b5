// ----------------------------------------------------------------------------
// controller.sv  Chopper sequencer and offset trim controller
// ----------------------------------------------------------------------------

module controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       trim_start,
  input  logic       trim_load,
  input  logic [4:0] trim_value,
  input  logic [9:0] code,
  input  logic       valid,
  output logic       chop,
  output logic       track,
  output logic       reset,
  output logic [4:0] trim,
  output logic [1:0] half,
  output logic       prbs_out,
  output logic       chop_tag,
  output logic       live_tag,
  output logic       trim_busy,
  output logic       trim_done,
  output logic       trim_ok
);

  // ---------------------------------------------------------------------------
  // Input capture
  // ---------------------------------------------------------------------------

  // en is synchronized because it can come from outside the clock domain.
  logic [1:0] en_sync;
  logic       enabled;
  logic       start_prev;
  logic       valid_prev;
  logic       start_pulse;
  logic       valid_pulse;
  logic       sample_valid;
  logic [9:0] sample_code;

  assign enabled     = en_sync[1];
  assign start_pulse = trim_start & ~start_prev;
  assign valid_pulse = valid & ~valid_prev;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync      <= '0;
      start_prev   <= 1'b0;
      valid_prev   <= 1'b0;
      sample_valid <= 1'b0;
      sample_code  <= '0;
    end else begin
      en_sync      <= {en_sync[0], en};
      start_prev   <= trim_start;
      valid_prev   <= valid;
      sample_valid <= valid_pulse;
      if (valid_pulse)
        sample_code <= code;
    end
  end

  // ---------------------------------------------------------------------------
  // Chop source and phases
  // ---------------------------------------------------------------------------

  logic prbs_next;
  logic chop_next;
  logic sample_start;
  logic sample_taken;

  // a trim alternates chop so that every sum holds both states equally
  assign chop_next = trim_busy ? ~chop : prbs_next;

  prbs u_prbs (
    .clk      (clk),
    .rst_n    (rst_n),
    .step     (sample_start),
    .bit_out  (prbs_out),
    .bit_next (prbs_next)
  );

  sequencer u_sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .en           (enabled),
    .chop_next    (chop_next),
    .chop         (chop),
    .track        (track),
    .reset        (reset),
    .sample_start (sample_start),
    .sample_taken (sample_taken)
  );

  // ---------------------------------------------------------------------------
  // Chop and live tags
  // ---------------------------------------------------------------------------

  // The chop bit is followed while track is high, so a sample cut short by
  // en falling still gets the chop it was tracked with, and valid may come
  // at any time before the next track phase. live_tag marks a code whose
  // sample had its whole track phase, so the codes converted during the
  // wake hold-off, in power-down or after a track phase cut short read 0.
  logic held_chop;
  logic held_live;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_chop <= 1'b0;
      held_live <= 1'b0;
      chop_tag  <= 1'b0;
      live_tag  <= 1'b0;
    end else begin
      if (track)
        held_chop <= chop;

      if (sample_taken)
        held_live <= 1'b1;
      else if (track || valid_pulse)
        held_live <= 1'b0;

      if (valid_pulse) begin
        chop_tag <= held_chop;
        live_tag <= held_live;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Trim
  // ---------------------------------------------------------------------------

  trim_search u_trim_search (
    .clk          (clk),
    .rst_n        (rst_n),
    .en           (enabled),
    .start        (start_pulse),
    .load         (trim_load),
    .load_value   (trim_value),
    .sample_valid (sample_valid),
    .code         (sample_code),
    .trim         (trim),
    .half         (half),
    .busy         (trim_busy),
    .done         (trim_done),
    .ok           (trim_ok)
  );

endmodule
