* startup  Supply ramped from 0 V in 5 us with en high, all nodes at 0 V

* The sample taken 1 us after the ramp is compared with the mean of its chop
* state from 1.5 us later.

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  pwl(0 0 5u {vdd})
vcm     vcm   0  0.9
vzero   zero  0  0

* half scale, 0.4 V differential about the 0.5 V input common mode
vsrcp   srcp  0  0.7
vsrcn   srcn  0  0.3
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro and harness, en tied to the supply
*-----------------------------------------------------------------------------
xdut    inp inn vcm vdd chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
xh      vdd zero zero zero zero zero zero zero
+       chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       tag busy done ok dacp dacn cmpp cmpn vcm vdd harness

.control
set num_threads=1

* KLU also lets the operating point converge where the default solver fell
* back to a transient one
option klu
* Steps near each sampling instant keep ngspice's own tolerance for decks
* with XSPICE devices (TRTOL 1), and the rest of the run takes a 20 times
* looser one. The held voltage is set in the 20 ns from 4 ns before the
* instant. ngspice reads xtrtol again at every resume. The samples taken
* during the ramp are judged by nothing, so the windows start at 4.95 us,
* a whole microsecond before the judged sample.
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn)
let k = 48
while k < 84
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 8.55u 0 2.4n uic
let k = 0
let tight = 0
while k < 168
  let now = time[length(time) - 1]
  if now > 8.55u - 1p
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
if tight < 36
  echo "Error: $&tight of 36 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata startup.txt v(track) v(chop) held x
.endc
.end
