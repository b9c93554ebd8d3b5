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
save v(track) v(chop) v(cmpp) v(cmpn) v(srcp) v(srcn)
tran 1n 8.55u 0 0.9n uic
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata startup.txt v(track) v(chop) held x
.endc
.end
