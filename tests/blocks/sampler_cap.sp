sampler block testbench: load on the amplifier outputs
*-----------------------------------------------------------------------------
* sampler_cap.sp  Sampler load on the amplifier outputs
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/sampler.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------------

* Copy t is in track, copy c in conversion (both switches open, DAC plates
* held at vcm as the SAR readout does). Each output carries an AC source,
* and the summing nodes are AC grounds.
vdd    vdd   0    {supply}
vvcm   vcm   0    0.9
vsum   sum   0    0.75

vtop   top   0    dc 0.9 ac 1
vton   ton   0    0.9
xt     sum sum sum sum sum sum top ton vcm vdd 0 tdp tdn tcp tcn vdd 0  sampler
ctcp   tcp   0    30f
ctcn   tcn   0    30f

vcop   cop   0    dc 0.9 ac 1
vcon   con   0    0.9
vcdp   cdp   vcm  0
vcdn   cdn   vcm  0
xc     sum sum sum sum sum sum cop con vcm 0 0 cdp cdn ccp ccn vdd 0  sampler
cccp   ccp   0    30f
cccn   ccn   0    30f

.control
set num_threads=1
ac lin 1 10meg 10meg
let c_track = 1e15*imag(-i(vtop))/(2*pi*frequency)
let c_conv  = 1e15*imag(-i(vcop))/(2*pi*frequency)
echo "cout_track_ff = $&c_track"
echo "cout_conv_ff  = $&c_conv"
.endc

.end
