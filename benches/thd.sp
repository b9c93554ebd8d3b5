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
tran 1n 14.9u 0 0.9n
let held = v(cmpp) - v(cmpn)
let x = v(srcp) - v(srcn)
wrdata thd.txt v(track) v(chop) held x
.endc
.end
