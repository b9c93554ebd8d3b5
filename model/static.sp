* static  Offset, gain and trim step from operating points

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ocavo_drive.spice

.param chop_level=0 drive=0 t4=0 t3=0 h1=0 h0=0

vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vchop   chop  0  {chop_level*vdd}
vzero   zero  0  0
vt4     t4    0  {t4*vdd}
vt3     t3    0  {t3*vdd}
vh1     h1    0  {h1*vdd}
vh0     h0    0  {h0*vdd}
vsrcp   srcp  0  {0.5 + drive / 2}
vsrcn   srcn  0  {0.5 - drive / 2}
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

xdut    inp inn vcm en chop track zero t4 t3 zero zero zero h1 h0
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1

* each analysis makes a new plot, so results carry over as variables
op
let out = v(dacp) - v(dacn)
echo "straight_v = $&out"

alterparam chop_level=1
reset
op
let out = v(dacp) - v(dacn)
echo "crossed_v = $&out"

alterparam chop_level=0
alterparam drive=0.2
reset
op
let out = v(dacp) - v(dacn)
echo "driven_v = $&out"

* codes +8 and -8, then the search cell both ways
alterparam drive=0
alterparam t3=1
reset
op
let out = v(dacp) - v(dacn)
echo "code_p8_v = $&out"

alterparam t4=1
reset
op
let out = v(dacp) - v(dacn)
echo "code_m8_v = $&out"

alterparam t4=0
alterparam t3=0
alterparam h1=1
reset
op
let out = v(dacp) - v(dacn)
echo "cell_low_v = $&out"

alterparam h0=1
reset
op
let out = v(dacp) - v(dacn)
echo "cell_high_v = $&out"
.endc
.end
