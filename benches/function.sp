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
tran 1n 3.55u 0 0.9n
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
