* wake  Off current, then wake from cold, after 50 ns and after 2 us off

* en rises 0.5 ns before a sampling instant each time, the hardest phase,
* because the last sample within 500 ns then has the least time to settle.
* A DC input makes every sample of one chop state the same, so each judged
* sample is compared with the mean of its chop state from 3 us after the
* cold wake until en falls again.

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
vzero   zero  0  0
ven     en    0  pwl(0 0 1157n 0 1157.1n {vdd} 5207n {vdd} 5207.1n 0 5257n 0 5257.1n {vdd}
+                    5707n {vdd} 5707.1n 0 7757n 0 7757.1n {vdd})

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

save v(track) v(chop) v(cmpp) v(cmpn) v(en) i(vdd)
tran 1n 8.25u 0 0.9n
meas tran ioff avg i(vdd) from=0.3u to=1.1u
let off_ua = -ioff * 1e6
echo "off_ua = $&off_ua"
let held = v(cmpp) - v(cmpn)
wrdata wake.txt v(track) v(chop) held v(en)
.endc
.end
