sampler block testbench: phases, held charge and supply current
*-----------------------------------------------------------------------------
* sampler_tran.sp  Sampler phases, held charge and supply current
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/sampler.spice
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Controls
*-----------------------------------------------------------------------------

* The pulse sources stand in for dac_bridges with 100 ps edges. Each sample
* is 100 ns: track from 5 ns for 40 ns, conversion, reset for the last 5 ns.
* After three samples the inputs rest in the power-down state (track low,
* reset high) from 300 ns.
vdd     vdd     0  {supply}
vdda    vdda    0  {supply}
vvcm    vcm     0  0.9
vtrack  track   0  pulse(0 {supply} 5n 100p 100p 39.9n 100n 3)
vreset  reset   0  pwl(0 {supply} 5n {supply} 5.1n 0 100n 0 100.1n {supply} 105n {supply} 105.1n 0
+                      200n 0 200.1n {supply} 205n {supply} 205.1n 0 300n 0 300.1n {supply})
vsar    sar     0  pulse(0 1 50n 100p 100p 40n 100n)

*-----------------------------------------------------------------------------
* Test circuit
*-----------------------------------------------------------------------------

* Copy z samples zero input and copy f a differential input of +0.8 V.
* Each has a chopper held straight, an ideal amplifier of gain 1000 with
* its output common mode at 0.9 V, 30 fF of comparator load a side, and
* ideal switches that take the DAC plates to vcm during conversion as the
* SAR cell does for its readout. Copy z has its own supply for the current.
.model sarswitch sw(vt=0.5 vh=0.1 ron=10 roff=1g)

vzip   zip  0  0.6
vzin   zin  0  0.6
rzsp   zip  zinp  200
rzsn   zin  zinn  200
xzchop zap zan 0 vdd zsp zsn vdd 0  chopper
ezop   zop  0  vol = '0.9 - 500*(v(zsp) - v(zsn))'
ezon   zon  0  vol = '0.9 + 500*(v(zsp) - v(zsn))'
xz     zinp zinn zap zan zsp zsn zop zon vcm track reset zdp zdn zcp zcn vdda 0  sampler
czcp   zcp  0  30f
czcn   zcn  0  30f
szdp   zdp  vcm  sar 0  sarswitch
szdn   zdn  vcm  sar 0  sarswitch

vfip   fip  0  1.0
vfin   fin  0  0.2
rfsp   fip  finp  200
rfsn   fin  finn  200
xfchop fap fan 0 vdd fsp fsn vdd 0  chopper
efop   fop  0  vol = '0.9 - 500*(v(fsp) - v(fsn))'
efon   fon  0  vol = '0.9 + 500*(v(fsp) - v(fsn))'
xf     finp finn fap fan fsp fsn fop fon vcm track reset fdp fdn fcp fcn vdd 0  sampler
cfcp   fcp  0  30f
cfcn   fcn  0  30f
sfdp   fdp  vcm  sar 0  sarswitch
sfdn   fdn  vcm  sar 0  sarswitch

.control
set num_threads=1
save track reset vdd i(vdda) zcp zcn fcp fcn fdp fdn fop fon
+    xz.tng xz.tpg xz.cng xz.cpg xz.rng xz.rpg
tran 10p 400n
let top   = v(vdd)[0]
let half  = top/2

* second sample, track from 105 to 145 ns, reset from 200 ns
meas tran t_track_r  when v(track)=$&half rise=2
meas tran t_track_f  when v(track)=$&half fall=2
meas tran t_reset_r  when v(reset)=$&half rise=2
meas tran t_reset_f  when v(reset)=$&half fall=2

meas tran tng_on     when v(xz.tng)=$&half rise=2
meas tran tpg_on     when v(xz.tpg)=$&half fall=2
meas tran tng_off    when v(xz.tng)=$&half fall=2
meas tran tpg_off    when v(xz.tpg)=$&half rise=2
meas tran cng_off    when v(xz.cng)=$&half fall=1 from=140n
meas tran cpg_off    when v(xz.cpg)=$&half rise=1 from=140n
meas tran cng_on     when v(xz.cng)=$&half rise=1 from=190n
meas tran cpg_on     when v(xz.cpg)=$&half fall=1 from=190n
meas tran rng_off    when v(xz.rng)=$&half fall=1 from=100n
meas tran rpg_off    when v(xz.rpg)=$&half rise=1 from=100n
meas tran rng_on     when v(xz.rng)=$&half rise=1 from=190n
meas tran rpg_on     when v(xz.rpg)=$&half fall=1 from=190n

* comparator side through the reset-to-track edge
meas tran cng_dip    min v(xz.cng) from=102n to=110n
meas tran cpg_bump   max v(xz.cpg) from=102n to=110n

* held plates during the readout of the second sample
meas tran zcp_held   avg v(zcp) from=80n to=88n
meas tran zcn_held   avg v(zcn) from=80n to=88n
meas tran fcp_held   avg v(fcp) from=180n to=188n
meas tran fcn_held   avg v(fcn) from=180n to=188n
meas tran fout_samp  find v(fop) at=145n
meas tran foutn_samp find v(fon) at=145n

* charge left on copy f after its second reset
let f_cap_p = v(fcp) - v(fdp)
let f_cap_n = v(fcn) - v(fdn)
meas tran f_left_p   find f_cap_p at=205n
meas tran f_left_n   find f_cap_n at=205n

* supply current of copy z
meas tran idd_avg    avg i(vdda) from=105n to=205n
meas tran idd_conv   avg i(vdda) from=170n to=195n
meas tran idd_off    avg i(vdda) from=350n to=400n

let sample_gap_ns   = 1e9*(min(tng_off, tpg_off) - max(cng_off, cpg_off))
let rt_gap_ns       = 1e9*(min(tng_on, tpg_on) - max(rng_off, rpg_off))
let track_on_ns     = 1e9*(max(tng_on, tpg_on) - t_track_r)
let track_off_ns    = 1e9*(max(tng_off, tpg_off) - t_track_f)
let cmp_off_ns      = 1e9*(max(cng_off, cpg_off) - t_track_f)
let cmp_on_ns       = 1e9*(max(cng_on, cpg_on) - t_reset_r)
let reset_on_ns     = 1e9*(max(rng_on, rpg_on) - t_reset_r)
let reset_off_ns    = 1e9*(max(rng_off, rpg_off) - t_reset_f)
let cmp_dip_v       = top - cng_dip
let cmp_bump_v      = cpg_bump
let held_diff_0_mv  = 1e3*(zcp_held - zcn_held)
let held_cm_0_mv    = 1e3*((zcp_held + zcn_held)/2 - 0.9)
let held_cm_fs_mv   = 1e3*((fcp_held + fcn_held)/2 - 0.9)
let held_gain       = (fcp_held - fcn_held)/(foutn_samp - fout_samp)
let reset_left_mv   = 1e3*max(abs(f_left_p), abs(f_left_n))
let idd_avg_ua      = -1e6*idd_avg
let idd_conv_na     = -1e9*idd_conv
let idd_off_na      = -1e9*idd_off
echo "sample_gap_ns     = $&sample_gap_ns"
echo "reset_track_gap_ns = $&rt_gap_ns"
echo "track_on_ns       = $&track_on_ns"
echo "track_off_ns      = $&track_off_ns"
echo "cmp_off_ns        = $&cmp_off_ns"
echo "cmp_on_ns         = $&cmp_on_ns"
echo "reset_on_ns       = $&reset_on_ns"
echo "reset_off_ns      = $&reset_off_ns"
echo "cmp_gate_dip_v    = $&cmp_dip_v"
echo "cmp_pgate_bump_v  = $&cmp_bump_v"
echo "held_diff_0_mv    = $&held_diff_0_mv"
echo "held_cm_0_mv      = $&held_cm_0_mv"
echo "held_cm_fs_mv     = $&held_cm_fs_mv"
echo "held_gain         = $&held_gain"
echo "reset_left_mv     = $&reset_left_mv"
echo "idd_avg_ua        = $&idd_avg_ua"
echo "idd_conv_na       = $&idd_conv_na"
echo "idd_off_na        = $&idd_off_na"
.endc

.end
