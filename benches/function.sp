* function  Whole macro and controller on a -1 dBFS tone at 3/32 of fs

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vzero   zero  0  0

* 0.713 V peak differential at 937.5 kHz about the 0.5 V input common mode
vsrcp   srcp  0  sin(0.5  0.35652 937.5k 0 0 17)
vsrcn   srcn  0  sin(0.5 -0.35652 937.5k 0 0 17)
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
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn) v(inp) v(inn) i(vdd) i(vsrcp)

* Steps near each sampling instant keep ngspice's own tolerance for decks
* with XSPICE devices (TRTOL 1), and the rest of the run takes a 20 times
* looser one. The held voltage is set in the 20 ns from 4 ns before the
* instant, and an error made elsewhere dies out before the next instant.
* ngspice reads xtrtol again at every resume.
let k = 0
while k < 34
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 3.55u 0 2.4n
let k = 0
let tight = 0
while k < 68
  let now = time[length(time) - 1]
  if now > 3.55u - 1p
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
if tight < 34
  echo "Error: $&tight of 34 sampling windows ran at the tight tolerance"
end
meas tran idd avg i(vdd) from=0.3u to=3.5u
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
let pins = v(inp) - v(inn)
let iinp = -i(vsrcp)
wrdata function.txt v(track) v(chop) held x pins iinp
.endc
.end
