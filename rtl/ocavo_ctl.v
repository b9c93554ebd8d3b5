// ----------------------------------------------------------------------------
// ocavo_ctl.v  Controller wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
//
// vlnggen reorders top-level ports, so the controller is reached through one
// input vector and one output vector. The d_cosim instance lists each vector
// from its most significant bit down (din[20] is the first node).
//
//   din       signal            dout      signal
//   -------   ---------------   -------   ---------------
//   [0]       clk               [0]       chop
//   [1]       rst_n             [1]       track
//   [2]       en                [2]       reset
//   [3]       trim_start        [7:3]     trim[4:0]
//   [4]       trim_load         [9:8]     half[1:0]
//   [9:5]     trim_value[4:0]   [10]      prbs_out
//   [19:10]   code[9:0]         [11]      chop_tag
//   [20]      valid             [12]      trim_busy
//                               [13]      trim_done
//                               [14]      trim_ok
//                               [15]      live_tag

`timescale 1ns / 1ps

module ocavo_ctl (
  input  wire [20:0] din,
  output wire [15:0] dout
);

  controller u_controller (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .en         (din[2]),
    .trim_start (din[3]),
    .trim_load  (din[4]),
    .trim_value (din[9:5]),
    .code       (din[19:10]),
    .valid      (din[20]),
    .chop       (dout[0]),
    .track      (dout[1]),
    .reset      (dout[2]),
    .trim       (dout[7:3]),
    .half       (dout[9:8]),
    .prbs_out   (dout[10]),
    .chop_tag   (dout[11]),
    .trim_busy  (dout[12]),
    .trim_done  (dout[13]),
    .trim_ok    (dout[14]),
    .live_tag   (dout[15])
  );

endmodule
