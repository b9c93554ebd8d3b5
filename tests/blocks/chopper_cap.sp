chopper block testbench: capacitance at a summing node
*-----------------------------------------------------------------------------
* chopper_cap.sp  Chopper capacitance at a summing node
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias and load
*-----------------------------------------------------------------------------

* Ideal 1.35 k resistors stand in for the input resistors, so the
* capacitance seen through the closed gate is counted too. Copy s holds
* chop low, copy x holds it high.
vdd    vdd   0    {supply}
vbias  bias  0    0.75

rsap   sap   bias 1.35k
rsan   san   bias 1.35k
vssp   ssp   0    dc 0.75 ac 1
vssn   ssn   0    0.75
xs     sap san 0 vdd   ssp ssn vdd 0  chopper

rxap   xap   bias 1.35k
rxan   xan   bias 1.35k
vxsp   xsp   0    dc 0.75 ac 1
vxsn   xsn   0    0.75
xx     xap xan vdd vdd xsp xsn vdd 0  chopper

.control
set num_threads=1
ac lin 1 10meg 10meg
let c_straight = 1e15*imag(-i(vssp))/(2*pi*frequency)
let c_crossed  = 1e15*imag(-i(vxsp))/(2*pi*frequency)
echo "cap_straight_ff = $&c_straight"
echo "cap_crossed_ff  = $&c_crossed"
.endc

.end
