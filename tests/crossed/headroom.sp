headroom with the tail's saturation margin, inputs at common mode
*-----------------------------------------------------------------------------
* headroom.sp  Tail saturation margin at the operating point
*-----------------------------------------------------------------------------

* The circuit is that of benches/headroom.sp. The tail is read through its
* model instance, so this deck needs the schematic (signoff sim --schematic).
.include $ROOT/cells/ocavo_drive.spice

vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vzero   zero  0  0
vsrcp   srcp  0  0.5
vsrcn   srcn  0  0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

xdut    inp inn vcm en zero track zero zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1
op

* tail, one of its ten equal units
let vsd_tail_mv    = (v(vdd) - v(xdut.xamp.tail))*1000
let vdsat_tail_mv  = abs(@m.xdut.xamp.xmt0.msky130_fd_pr__pfet_01v8[vdsat])*1000
let tail_margin_mv = vsd_tail_mv - vdsat_tail_mv

let vsg_pair_mv    = (v(xdut.xamp.tail) - v(xdut.sp))*1000
let sum_cm_v       = (v(xdut.sp) + v(xdut.sn))/2
let out_cm_v       = (v(xdut.outp) + v(xdut.outn))/2
let float_mv       = (v(xdut.xamp.a1) - v(xdut.xamp.b1))*1000
let idd_op_ma      = -i(vdd)*1000
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "sum_cm_v = $&sum_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "float_mv = $&float_mv"
echo "idd_op_ma = $&idd_op_ma"
.endc

.end
