* static  Driver offset in both chop states, operating points only

.include $ROOT/cells/ocavo_drive.spice

.param chop_level=0 drive=0

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vchop   chop  0  {chop_level*vdd}
vzero   zero  0  0

* inputs at their 0.5 V common mode, 0.2 V differential for the gain run
vsrcp   srcp  0  {0.5 + drive / 2}
vsrcn   srcn  0  {0.5 - drive / 2}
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

* input-referred, so a positive figure is a positive input offset
let m_mv = ($straight + $crossed) / 2 / gain * 1000
let d_mv = ($straight - $crossed) / 2 / gain * 1000
echo "driver_gain = $&gain"
echo "m_mv = $&m_mv"
echo "d_mv = $&d_mv"
.endc
.end
