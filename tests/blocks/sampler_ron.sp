sampler block testbench: switch resistance
*-----------------------------------------------------------------------------
* sampler_ron.sp  Sampler switch resistance
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/sampler.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------------

* Copy t holds track high, copy r holds reset high. Each plate sits 1 mV
* above the far side of its switch, so each plate current gives one switch.
vdd    vdd   0    {supply}
vvcm   vcm   0    0.9
vsum   sum   0    0.75
vx     out   0    0.9

vtdp   tdp   out  1m
vtdn   tdn   out  1m
vtcp   tcp   vcm  1m
vtcn   tcn   vcm  1m
xt     sum sum sum sum sum sum out out vcm vdd 0 tdp tdn tcp tcn vdd 0  sampler

vrdp   rdp   vcm  1m
vrdn   rdn   vcm  1m
vrcp   rcp   vcm  1m
vrcn   rcn   vcm  1m
xr     sum sum sum sum sum sum out out vcm 0 vdd rdp rdn rcp rcn vdd 0  sampler

.control
set num_threads=1
dc vx 0.5 1.3 0.01
let r_track  = 1m/(-i(vtdp))
let r_trackn = 1m/(-i(vtdn))
let r_cmp    = 1m/(-i(vtcp))
let r_reset  = 1m/(-i(vrdp))
let r_cmpr   = 1m/(-i(vrcp))
meas dc track_max     max r_track
meas dc track_max_n   max r_trackn
meas dc track_mid     find r_track at=0.9
meas dc cmp_track     find r_cmp at=0.9
meas dc reset_mid     find r_reset at=0.9
meas dc cmp_reset     find r_cmpr at=0.9
echo "ron_track_max_ohm = $&track_max"
echo "ron_track_vcm_ohm = $&track_mid"
echo "ron_reset_ohm     = $&reset_mid"
echo "ron_cmp_ohm       = $&cmp_track"
.endc

.end
