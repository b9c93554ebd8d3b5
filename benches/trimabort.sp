* trimabort  Enable dropped in the third trim step, transistor level

.include $ROOT/benches/harness.spice
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and controls
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
vzero   zero  0  0
vone    one   0  {vdd}

* code +3 loaded at 0.5 us, trim started at 1 us, en low from 5.5 to 5.8 us,
* inside the bit-4 step (samples 36 to 53 of the search)
ven     en    0  pwl(0 {vdd} 5.5u {vdd} 5.5001u 0 5.8u 0 5.8001u {vdd})
vstart  start 0  pwl(0 0 1u 0 1.0001u {vdd} 1.1u {vdd} 1.1001u 0)
vload   load  0  pwl(0 0 0.5u 0 0.5001u {vdd} 0.6u {vdd} 0.6001u 0)

vsrcp   srcp  0  0.5
vsrcn   srcn  0  0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro and harness
*-----------------------------------------------------------------------------
xdut    inp inn vcm en chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
xh      en start load zero zero zero one one
+       chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+       tag busy done ok dacp dacn cmpp cmpn vcm vdd harness

.control
set num_threads=1
option klu
save v(busy) v(done) v(ok) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 7u

* the code and status before the drop and after it
meas tran level_busy_before find v(busy) at=5.4u
meas tran level_busy_after  find v(busy) at=6.9u
meas tran level_done_after  find v(done) at=6.9u
meas tran level_ok_after    find v(ok)   at=6.9u
meas tran b4 find v(trim4) at=6.9u
meas tran b3 find v(trim3) at=6.9u
meas tran b2 find v(trim2) at=6.9u
meas tran b1 find v(trim1) at=6.9u
meas tran b0 find v(trim0) at=6.9u
let code_after = (1 - 2 * (b4 gt 0.9)) * (8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9))
let busy_before_bit = level_busy_before gt 0.9
let busy_after_bit = level_busy_after gt 0.9
let done_after_bit = level_done_after gt 0.9
let ok_after_bit = level_ok_after gt 0.9
echo "busy_before = $&busy_before_bit"
echo "busy_after = $&busy_after_bit"
echo "done_after = $&done_after_bit"
echo "ok_after = $&ok_after_bit"
echo "code_after = $&code_after"
.endc
.end
