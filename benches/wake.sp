* wake  Off current, then wake from cold, after 50 ns and after 2 us off

* The sequencer holds the first track phase off for 16 ticks after en and
* then waits for a sample boundary, so the first sample comes 130 to 230 ns
* after en. The late run raises en 0.5 ns before a sampling instant, which
* gives the latest first sample and the shortest time for the last sample
* within 500 ns. The early run raises en 30 ns sooner in the sample, just
* before the clock edge that ends the hold-off on a sample boundary, which
* gives the earliest first sample. Each run starts from a DC point with en
* low. A DC input makes every sample of one chop state the same, so each
* judged sample is compared with the mean of its chop state from 1.5 us
* after the cold wake until en falls.

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

.param shift=0

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
vzero   zero  0  0
ven     en    0  pwl(0 0 {1157n-shift} 0 {1157.1n-shift} {vdd} {3707n-shift} {vdd} {3707.1n-shift} 0
+                    {3757n-shift} 0 {3757.1n-shift} {vdd} {4357n-shift} {vdd} {4357.1n-shift} 0
+                    {6357n-shift} 0 {6357.1n-shift} {vdd})

* half scale, 0.4 V differential about the 0.5 V input common mode
vsrcp   srcp  0  0.7
vsrcn   srcn  0  0.3
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro and harness
*-----------------------------------------------------------------------------
xdut    inp inn vcm en chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
xh      en zero zero zero zero zero zero zero
+       chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       tag busy done ok dacp dacn cmpp cmpn vcm vdd harness

.control
set num_threads=1

* KLU also lets the operating point converge where the default solver fell
* back to a transient one
option klu

* More Newton iterations: with the drawn amplifier the power-down point at
* ff, 85 C needed more than the default 100, and a fallback fails the run.
option itl1=1000

save v(track) v(chop) v(cmpp) v(cmpn) v(en) v(srcp) v(srcn) v(xh.live_a)
save i(vdd) i(vcm) i(vsrcp) i(vsrcn)

* late run, with the off current from every pin that stays driven
tran 1n 6.8u 0 0.9n
meas tran ivdd avg i(vdd) from=0.3u to=1.1u
meas tran ivcm avg i(vcm) from=0.3u to=1.1u
meas tran isrcp avg i(vsrcp) from=0.3u to=1.1u
meas tran isrcn avg i(vsrcn) from=0.3u to=1.1u
let off_vdd_ua = abs(ivdd) * 1e6
let off_vcm_ua = abs(ivcm) * 1e6
let off_input_ua = (abs(isrcp) + abs(isrcn)) * 1e6
let off_ua = off_vdd_ua + off_vcm_ua + off_input_ua
echo "off_vdd_ua = $&off_vdd_ua"
echo "off_vcm_ua = $&off_vcm_ua"
echo "off_input_ua = $&off_input_ua"
echo "off_ua = $&off_ua"
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata wake_late.txt v(track) v(chop) held v(en) x v(xh.live_a)

* early run, with the options again, since reset restores the defaults
alterparam shift=30n
reset
option klu
option itl1=1000
tran 1n 6.8u 0 0.9n
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata wake_early.txt v(track) v(chop) held v(en) x v(xh.live_a)
.endc
.end
