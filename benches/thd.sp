* thd  Offset at rest, then a -1 dBFS tone at 13/128 of fs, chopped

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vzero   zero  0  0

* inputs at their 0.5 V common mode until 1.9 us, then 0.713 V peak
* differential at 1.015625 MHz, 13 cycles in 128 samples
vsrcp   srcp  0  sin(0.5  0.35652 1.015625meg 1.9u 0 0)
vsrcn   srcn  0  sin(0.5 -0.35652 1.015625meg 1.9u 0 0)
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
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn)

* Steps near each sampling instant keep ngspice's own tolerance for decks
* with XSPICE devices (TRTOL 1), and the rest of the run takes a 20 times
* looser one. The held voltage is set in the 20 ns from 4 ns before the
* instant, and an error made elsewhere dies out before the next instant.
* ngspice reads xtrtol again at every resume.
let k = 0
while k < 148
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 14.9u 0 2.4n
let k = 0
let tight = 0
while k < 296
  let now = time[length(time) - 1]
  if now > 14.9u - 1p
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
if tight < 148
  echo "Error: $&tight of 148 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata thd.txt v(track) v(chop) held x
.endc
.end
