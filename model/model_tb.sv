// ----------------------------------------------------------------------------
// model_tb.sv  Model bench: step, controller trim and tone records
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

  // ---------------------------------------------------------------------------
  // Harness
  // ---------------------------------------------------------------------------

  localparam int  TICKS        = 20;
  localparam int  RECORD       = 8192;
  localparam int  TONE_CYCLES  = 819;
  localparam real SAMPLE_HZ    = 10e6;
  localparam real TONE_V       = 0.71301;   // -1 dBFS of 1.6 Vpp, differential peak
  localparam real FULL_SCALE_V = 0.8;
  localparam real RESIDUAL_V   = 0.4e-3;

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

  // the step drives the model's chop and track itself
  logic       step_mode  = 1'b0;
  logic       step_chop  = 1'b0;
  logic       model_chop;
  logic       model_track;
  logic       model_reset;

  assign model_chop  = step_mode ? step_chop : chop;
  assign model_track = step_mode ? 1'b1 : track;
  assign model_reset = step_mode ? 1'b0 : reset;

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
    .chop        (model_chop),
    .track       (model_track),
    .reset       (model_reset),
    .trim        (step_mode ? 5'b0 : trim),
    .half        (step_mode ? 2'b0 : half),
    .code        (code),
    .valid       (valid),
    .sample_chop (sample_chop)
  );

  always #2.5 clk = ~clk;

  task automatic finish_with_error(input string message);
    $display("MODEL ERROR: %s", message);
    $fatal(1);
  endtask

  // ---------------------------------------------------------------------------
  // Step: full-scale chopper reversal with track held on
  // ---------------------------------------------------------------------------

  // As in the transistor run, chop crosses at 0.2 us and straightens at
  // 1.4 us, and each error is taken against the value 1 us after its edge.
  task automatic run_step();
    real edge_s;
    real at_40;
    real errors [2];
    step_mode        = 1'b1;
    model.dc_input_v = FULL_SCALE_V;
    @(posedge clk);
    model.settle_to(model.target_v(1'b0, 0.0, 5'b0, 2'b0));

    for (int n = 0; n < 2; n++) begin
      while (model.now_s < (n == 0 ? 0.2e-6 : 1.4e-6))
        @(posedge clk);
      step_chop = (n == 0);
      edge_s    = model.now_s;
      while (model.now_s < edge_s + 40e-9 - 1e-12)
        @(posedge clk);
      at_40 = model.v;
      while (model.now_s < edge_s + 1e-6 - 1e-12)
        @(posedge clk);
      errors[n] = (at_40 - model.v) * 1e3;
    end
    $display("model_error_cross_mv = %.6f", errors[0]);
    $display("model_error_straight_mv = %.6f", errors[1]);
  endtask

  // ---------------------------------------------------------------------------
  // Controller trim and tone records
  // ---------------------------------------------------------------------------

  task automatic run_trim();
    int clocks;
    en = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4 * TICKS) @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;
    clocks = 0;
    while (!trim_done && clocks < 400 * TICKS) begin
      @(negedge clk);
      clocks++;
    end
    if (!trim_done)
      finish_with_error("the trim did not finish");
    $display("trim_code = %0d", trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]));
    $display("trim_ok = %0d", trim_ok);
    $display("residual_mv = %.6f", model.residual_v() * 1e3);
  endtask

  // one line a sample: code and the chop tag that the receiver demodulates with
  task automatic capture(input string path);
    int file;
    logic [9:0] captured;
    file = $fopen(path, "w");
    if (file == 0)
      finish_with_error($sformatf("can't write %s", path));
    repeat (4) @(posedge valid);
    for (int n = 0; n < RECORD; n++) begin
      @(posedge clk iff valid);
      captured = code;
      @(negedge clk);
      $fwrite(file, "%0d %0d\n", captured, chop_tag);
    end
    $fclose(file);
  endtask

  task automatic run_records(input string trimmed_path, input string residual_path);
    model.tone_v  = TONE_V;
    model.tone_hz = SAMPLE_HZ * real'(TONE_CYCLES) / real'(RECORD);
    capture(trimmed_path);

    // the offset moved so that the trimmed residual is 0.4 mV
    model.offset_v += RESIDUAL_V - model.residual_v();
    capture(residual_path);
  endtask

  // the same die at another temperature, its trim code kept
  task automatic capture_kept(input string label, input string parameters, input string path);
    if (!model.load_parameters(parameters))
      finish_with_error("parameters not loaded");
    $display("residual_%s_mv = %.6f", label, model.residual_v() * 1e3);
    capture(path);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin
    string parameters;
    string mode;
    string trimmed_path;
    string residual_path;
    if (!$value$plusargs("params=%s", parameters))
      finish_with_error("no +params= file");
    if (!model.load_parameters(parameters))
      finish_with_error("parameters not loaded");
    if (!$value$plusargs("mode=%s", mode))
      mode = "all";

    if (mode == "step" || mode == "all")
      run_step();

    if (mode == "sndr" || mode == "all") begin
      if (!$value$plusargs("trimmed=%s", trimmed_path))
        trimmed_path = "trimmed.txt";
      if (!$value$plusargs("residual=%s", residual_path))
        residual_path = "residual.txt";
      step_mode = 1'b0;
      model.dc_input_v = 0.0;
      run_trim();
      run_records(trimmed_path, residual_path);
    end

    // trimmed at the loaded parameters, then recorded cold and hot
    if (mode == "die") begin
      string cold_params, cold_path, hot_params, hot_path;
      if (!$value$plusargs("trimmed=%s", trimmed_path) ||
          !$value$plusargs("cold_params=%s", cold_params) || !$value$plusargs("cold=%s", cold_path) ||
          !$value$plusargs("hot_params=%s", hot_params) || !$value$plusargs("hot=%s", hot_path))
        finish_with_error("die mode needs +trimmed, +cold_params, +cold, +hot_params and +hot");
      run_trim();
      model.tone_v  = TONE_V;
      model.tone_hz = SAMPLE_HZ * real'(TONE_CYCLES) / real'(RECORD);
      capture(trimmed_path);
      capture_kept("cold", cold_params, cold_path);
      capture_kept("hot", hot_params, hot_path);
    end
    $display("MODEL DONE");
    $finish;
  end

endmodule
