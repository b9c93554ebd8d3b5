* static  Driver offset in both chop states, operating points only

.include $ROOT/cells/ocavo_drive.spice

.param chop_level=0 drive=0 shift=0

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vchop   chop  0  {chop_level*vdd}
vzero   zero  0  0

* inputs at their 0.5 V common mode, moved by shift, with drive differential
vsrcp   srcp  0  {0.5 + shift + drive / 2}
vsrcn   srcn  0  {0.5 + shift - drive / 2}
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

xdut    inp inn vcm en chop track zero zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1

* each analysis makes a new plot, so results carry over as variables
op
let out = v(dacp) - v(dacn)
set straight = $&out

alterparam chop_level=1
reset
op
let out = v(dacp) - v(dacn)
set crossed = $&out

alterparam chop_level=0
alterparam drive=0.2
reset
op
let gain = (v(dacp) - v(dacn) - $straight) / 0.2
set driver_gain = $&gain

* input common mode 50 mV up and down, both chop states each
alterparam drive=0
alterparam shift=0.05
reset
op
let out = v(dacp) - v(dacn)
set up_straight = $&out
alterparam chop_level=1
reset
op
let out = v(dacp) - v(dacn)
set up_crossed = $&out
alterparam shift=-0.05
reset
op
let out = v(dacp) - v(dacn)
set down_crossed = $&out
alterparam chop_level=0
reset
op
let out = v(dacp) - v(dacn)
set down_straight = $&out

* input-referred, so a positive figure is a positive input offset
let m_mv = ($straight + $crossed) / 2 / $driver_gain * 1000
let d_mv = ($straight - $crossed) / 2 / $driver_gain * 1000
let up_mv = ($up_straight + $up_crossed) / 2 / $driver_gain * 1000 - m_mv
let down_mv = ($down_straight + $down_crossed) / 2 / $driver_gain * 1000 - m_mv
let bigger = abs(up_mv) gt abs(down_mv)
let cm_shift_mv = bigger * up_mv + (1 - bigger) * down_mv
echo "driver_gain = $driver_gain"
echo "m_mv = $&m_mv"
echo "d_mv = $&d_mv"
echo "cm_shift_mv = $&cm_shift_mv"
.endc
.end
