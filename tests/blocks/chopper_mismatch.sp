chopper block testbench: resistance difference between chop states
*-----------------------------------------------------------------------------
* chopper_mismatch.sp  Chopper resistance difference between chop states
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------------

* Each mismatch sample is measured at two operating points, chop low and
* chop high. Each summing node sits 1 mV above its terminal, and ap = an, so
* the two currents give the two closed gates of either state.
vdd    vdd   0    {supply}
vchop  chop  0    0
vx     ap    0    0.75
vxn    an    ap   0
vsp    sp    ap   1m
vsn    sn    an   1m

xdut   ap an chop vdd sp sn vdd 0  chopper

.control
set num_threads=1
let samples = 20
let delta = vector(samples)
let straight = vector(samples)
let index = 0
dowhile index < samples
  let seed = 101 + index
  setseed $&seed
  mc_source
  op
  let straight[index] = 1m/(-i(vsp)) + 1m/(-i(vsn))
  alter vchop dc = 1.8
  op
  let crossed = 1m/(-i(vsp)) + 1m/(-i(vsn))
  let delta[index] = (straight[index] - crossed)/2
  let index = index + 1
end
let delta_sigma = sqrt(mean(delta*delta) - mean(delta)^2)
let delta_abs = abs(delta)
let delta_worst = vecmax(delta_abs)
let gain_error_sigma = delta_sigma/1600
echo "ron_state_sigma_ohm   = $&delta_sigma"
echo "ron_state_worst_ohm   = $&delta_worst"
echo "chop_gain_error_sigma = $&gain_error_sigma"
.endc

.end
