chopper block testbench: gate resistance over the summing-node range
*-----------------------------------------------------------------------------
* chopper_ron.sp  Chopper gate resistance over the summing-node range
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------------

* Copy s holds chop low (straight gates on), copy x holds it high. Each
* summing node sits 1 mV above its terminal, so each current gives one gate.
vdd    vdd   0    {supply}
vx     ap    0    0.75
vxn    an    ap   0

vssp   ssp   ap   1m
vssn   ssn   an   1m
xs     ap an 0 vdd   ssp ssn vdd 0  chopper

vxsp   xsp   an   1m
vxsn   xsn   ap   1m
xx     ap an vdd vdd xsp xsn vdd 0  chopper

.control
set num_threads=1
dc vx 0.70 0.80 0.005
let r_ap_sp = 1m/(-i(vssp))
let r_an_sn = 1m/(-i(vssn))
let r_an_sp = 1m/(-i(vxsp))
let r_ap_sn = 1m/(-i(vxsn))
meas dc ron_ap_sp  find r_ap_sp at=0.75
meas dc ron_an_sn  find r_an_sn at=0.75
meas dc ron_an_sp  find r_an_sp at=0.75
meas dc ron_ap_sn  find r_ap_sn at=0.75
meas dc ron_max    max r_ap_sp
meas dc ron_min    min r_ap_sp
let ron_mismatch = ron_ap_sp - ron_an_sp
let ron_flat_pct = 100*(ron_max - ron_min)/(2*ron_ap_sp)
echo "ron_straight_ohm = $&ron_ap_sp"
echo "ron_crossed_ohm  = $&ron_an_sp"
echo "ron_mismatch_ohm = $&ron_mismatch"
echo "ron_flat_pct     = $&ron_flat_pct"
.endc

.end
