* trim  Controller trim at 27 C, then the captured code at -40 and 85 C

* The simulator's reset destroys the cosimulated controller, so after each
* temperature change the code captured at 27 C is loaded back with
* trim_load and read again at the pins.

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

.param start_on=1 load_on=0 tv4=0 tv3=0 tv2=0 tv1=0 tv0=0

*-----------------------------------------------------------------------------
* supplies and controls
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
* en rises at 10 ns, before rst_n is released, so that the cosimulated
* controller sees it change
ven     en    0  pwl(0 0 10n 0 10.1n {vdd})
vstart  start 0  pwl(0 0 0.2u 0 0.2001u {vdd*start_on} 0.3u {vdd*start_on} 0.3001u 0)
vload   load  0  pwl(0 0 0.1u 0 0.1001u {vdd*load_on} 0.2u {vdd*load_on} 0.2001u 0)
vv4     val4  0  {vdd*tv4}
vv3     val3  0  {vdd*tv3}
vv2     val2  0  {vdd*tv2}
vv1     val1  0  {vdd*tv1}
vv0     val0  0  {vdd*tv0}

* inputs at their 0.5 V common mode, then 0.4 V differential from 12.85 us
* for the gain in both chop states
vsrcp   srcp  0  pwl(0 0.5 12.85u 0.5 12.8501u 0.7)
vsrcn   srcn  0  pwl(0 0.5 12.85u 0.5 12.8501u 0.3)
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro and harness
*-----------------------------------------------------------------------------
xdut    inp inn vcm en chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
xh      en start load val4 val3 val2 val1 val0
+       chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       tag busy done ok dacp dacn cmpp cmpn vcm vdd harness

.control
set num_threads=1

* KLU also lets the operating point converge where the default solver fell
* back to a transient one
option klu
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn) v(done) v(ok)
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* Steps near each sampling instant keep ngspice's own tolerance for decks
* with XSPICE devices (TRTOL 1), and the rest of every run takes a 20 times
* looser one. The held voltage is set in the 20 ns from 4 ns before the
* instant, and an error made elsewhere dies out before the next instant.
* ngspice reads xtrtol again at every resume. A reset drops the stops and
* the saves, so each run sets them again.

* The maximum step stays at 0.9 ns here, because the stand-in's hold copy
* feeds the search. Its charge lies below ngspice's charge tolerance, and at
* 2.4 ns steps it rang by 0.1 mV and changed a decision of mismatch sample 5.

* trim at 27 C
let k = 0
while k < 138
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 13.9u 0 0.9n
let k = 0
let tight = 0
while k < 276
  let now = time[length(time) - 1]
  if now > 13.9u - 1p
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
if tight < 138
  echo "Error: $&tight of 138 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata trim_27.txt v(track) v(chop) held x v(done) v(ok)
meas tran c4 find v(trim4) at=13.85u
meas tran c3 find v(trim3) at=13.85u
meas tran c2 find v(trim2) at=13.85u
meas tran c1 find v(trim1) at=13.85u
meas tran c0 find v(trim0) at=13.85u
let b4 = c4 gt 0.9
let b3 = c3 gt 0.9
let b2 = c2 gt 0.9
let b1 = c1 gt 0.9
let b0 = c0 gt 0.9
let code_27 = (1 - 2 * b4) * (8 * b3 + 4 * b2 + 2 * b1 + b0)
echo "code_27 = $&code_27"

* the captured code at -40 and 85 C
alterparam start_on=0
alterparam load_on=1
alterparam tv4=$&b4
alterparam tv3=$&b3
alterparam tv2=$&b2
alterparam tv1=$&b1
alterparam tv0=$&b0

reset
option temp=-40
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn) v(done) v(ok)
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let k = 0
while k < 17
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 1.8u 0 0.9n
let k = 0
let tight = 0
while k < 34
  let now = time[length(time) - 1]
  if now > 1.8u - 1p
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
if tight < 17
  echo "Error: $&tight of 17 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata trim_m40.txt v(track) v(chop) held x
meas tran d4 find v(trim4) at=1.75u
meas tran d3 find v(trim3) at=1.75u
meas tran d2 find v(trim2) at=1.75u
meas tran d1 find v(trim1) at=1.75u
meas tran d0 find v(trim0) at=1.75u
let code_m40 = (1 - 2 * (d4 gt 0.9)) * (8 * (d3 gt 0.9) + 4 * (d2 gt 0.9) + 2 * (d1 gt 0.9) + (d0 gt 0.9))
echo "code_m40 = $&code_m40"

reset
option temp=85
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn) v(done) v(ok)
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let k = 0
while k < 17
  let opens = 153.5e-9 + 100e-9 * k
  let closes = opens + 20e-9
  stop when time = $&opens
  stop when time = $&closes
  let k = k + 1
end
set xtrtol=20
tran 1n 1.8u 0 0.9n
let k = 0
let tight = 0
while k < 34
  let now = time[length(time) - 1]
  if now > 1.8u - 1p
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
if tight < 17
  echo "Error: $&tight of 17 sampling windows ran at the tight tolerance"
end
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata trim_85.txt v(track) v(chop) held x
meas tran e4 find v(trim4) at=1.75u
meas tran e3 find v(trim3) at=1.75u
meas tran e2 find v(trim2) at=1.75u
meas tran e1 find v(trim1) at=1.75u
meas tran e0 find v(trim0) at=1.75u
let code_85 = (1 - 2 * (e4 gt 0.9)) * (8 * (e3 gt 0.9) + 4 * (e2 gt 0.9) + 2 * (e1 gt 0.9) + (e0 gt 0.9))
echo "code_85 = $&code_85"
.endc
.end
