* wake  Off current, then wake from cold, after 50 ns and after 2 us off

* The sequencer holds the first track phase off for 16 ticks after en and
* then waits for a sample boundary, so the first sample comes 130 to 230 ns
* after en. The late run raises en 0.5 ns before a sampling instant, which
* leaves the shortest time for the last sample within 500 ns and takes the
* first sample 200 ns after en. The early run raises en 30 ns sooner in the
* sample, just before the clock edge that ends the hold-off on a sample
* boundary, which gives the earliest first sample, the one with the least
* time to wake. Each run starts from a DC point with en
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

* Steps near each sampling instant keep ngspice's own tolerance for decks
* with XSPICE devices (TRTOL 1), and the rest of each run takes a 20 times
* looser one. The held voltage is set in the 20 ns from 4 ns before the
* instant. ngspice reads xtrtol again at every resume, and a reset drops the
* stops, the saves and the options, so each run sets them again.

* late run, with the off current from every pin that stays driven
save v(track) v(chop) v(cmpp) v(cmpn) v(en) v(srcp) v(srcn) v(xh.live_a)
save i(vdd) i(vcm) i(vsrcp) i(vsrcn)
let k = 0
while k < 67
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 6.8u 0 2.4n
let k = 0
let tight = 0
while k < 134
  let now = time[length(time) - 1]
  if now > 6.8u - 1p
    break
  end
  let phase = now - 153.5e-9 - 100e-9 * floor((now - 153.5e-9) / 100e-9 + 0.5)
  if abs(phase) < 1e-9
    set xtrtol=1
    let tight = tight + 1
  else
    set xtrtol=20
  end
  resume
  let k = k + 1
end
if tight < 67
  echo "Error: $&tight of 67 sampling windows ran at the tight tolerance"
end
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
save v(track) v(chop) v(cmpp) v(cmpn) v(en) v(srcp) v(srcn) v(xh.live_a)
let k = 0
while k < 67
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 6.8u 0 2.4n
let k = 0
let tight = 0
while k < 134
  let now = time[length(time) - 1]
  if now > 6.8u - 1p
    break
  end
  let phase = now - 153.5e-9 - 100e-9 * floor((now - 153.5e-9) / 100e-9 + 0.5)
  if abs(phase) < 1e-9
    set xtrtol=1
    let tight = tight + 1
  else
    set xtrtol=20
  end
  resume
  let k = k + 1
end
if tight < 67
  echo "Error: $&tight of 67 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata wake_early.txt v(track) v(chop) held v(en) x v(xh.live_a)
.endc
.end
