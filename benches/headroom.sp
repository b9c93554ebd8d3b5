* headroom  Operating point of the whole macro, inputs at common mode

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
let vsd_tail_mv  = (v(vdd) - v(xdut.xamp.tail)) * 1000
let vsg_pair_mv  = (v(xdut.xamp.tail) - v(xdut.sp)) * 1000
let sum_cm_v     = (v(xdut.sp) + v(xdut.sn)) / 2
let out_cm_v     = (v(xdut.outp) + v(xdut.outn)) / 2
let vds_load_mv  = v(xdut.xamp.b1) * 1000
let float_mv     = (v(xdut.xamp.a1) - v(xdut.xamp.b1)) * 1000
let vsg_out_mv   = (v(vdd) - v(xdut.xamp.a1)) * 1000
let idd_op_ma    = -i(vdd) * 1000
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "sum_cm_v = $&sum_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "vds_load_mv = $&vds_load_mv"
echo "float_mv = $&float_mv"
echo "vsg_out_mv = $&vsg_out_mv"
echo "idd_op_ma = $&idd_op_ma"
.endc
.end
