// ----------------------------------------------------------------------------
// reset_tb.sv  Unknown-output test of the controller reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b1;
  logic       en         = 1'b0;
  logic       trim_start = 1'b0;
  logic       trim_load  = 1'b0;
  logic [4:0] trim_value = 5'b00000;
  logic [9:0] code       = 10'd512;
  logic       valid      = 1'b0;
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

  always #2.5 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Unknown flags, one per output port
  // ---------------------------------------------------------------------------

  localparam int OUTPUTS = 11;

  bit    checking = 1'b0;
  bit    unknown [OUTPUTS];
  string names   [OUTPUTS] = '{"chop", "track", "reset", "trim", "half",
                               "prbs_out", "chop_tag", "trim_busy", "trim_done", "trim_ok",
                               "live_tag"};

  always @(negedge clk) begin
    if (checking) begin
      if ($isunknown(chop))      unknown[0] = 1'b1;
      if ($isunknown(track))     unknown[1] = 1'b1;
      if ($isunknown(reset))     unknown[2] = 1'b1;
      if ($isunknown(trim))      unknown[3] = 1'b1;
      if ($isunknown(half))      unknown[4] = 1'b1;
      if ($isunknown(prbs_out))  unknown[5] = 1'b1;
      if ($isunknown(chop_tag))  unknown[6] = 1'b1;
      if ($isunknown(trim_busy)) unknown[7] = 1'b1;
      if ($isunknown(trim_done)) unknown[8] = 1'b1;
      if ($isunknown(trim_ok))   unknown[9] = 1'b1;
      if ($isunknown(live_tag))  unknown[10] = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  // Reset is asserted a little after time zero so the asynchronous clear
  // sees an edge, and is checked from the first clock inside it.
  initial begin
    int count;

    #1 rst_n = 1'b0;
    #4 checking = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // powered down, then running samples through a trim
    repeat (100) @(posedge clk);
    @(negedge clk) en = 1'b1;
    repeat (40) @(posedge clk);
    @(negedge clk) trim_start = 1'b1;
    @(negedge clk) trim_start = 1'b0;
    repeat (200) begin
      repeat (19) @(negedge clk);
      valid = 1'b1;
      @(negedge clk);
      valid = 1'b0;
    end

    count = 0;
    foreach (unknown[n])
      if (unknown[n]) begin
        count++;
        $display("unknown output: %s", names[n]);
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
