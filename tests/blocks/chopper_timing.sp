chopper block testbench: break-before-make gap, delay, kick and supply
*-----------------------------------------------------------------------------
* chopper_timing.sp  Chopper break-before-make gap and switching delay
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Sources and load
*-----------------------------------------------------------------------------

* The chop source stands in for a dac_bridge with 100 ps edges. Ideal
* 1.35 k resistors stand in for the input resistors, 1.6 k and 0.5 pF for
* the feedback resistors and the amplifier input.
vdd    vdd   0    {supply}
vchop  chop  0    pulse(0 {supply} 10n 100p 100p 20n 40n)
vin    in    0    0.75
rap    ap    in   1.35k
ran    an    in   1.35k
vfb    fb    0    0.75
rsp    sp    fb   1.6k
rsn    sn    fb   1.6k
csp    sp    0    0.5p
csn    sn    0    0.5p

xdut   ap an chop vdd sp sn vdd 0  chopper

.control
set num_threads=1
save chop sp sn xdut.sng xdut.spg xdut.xng xdut.xpg vdd i(vdd)
tran 5p 50n
let top  = v(vdd)[0]
let half = top/2
let tenth = 0.1*top
let ninth = 0.9*top

* chop rising at 10 ns, straight pair opens, crossed pair closes
meas tran t_edge_r   when v(chop)=$&half rise=1
meas tran sng_off_r  when v(xdut.sng)=$&half fall=1
meas tran spg_off_r  when v(xdut.spg)=$&half rise=1
meas tran xng_on_r   when v(xdut.xng)=$&half rise=1
meas tran xpg_on_r   when v(xdut.xpg)=$&half fall=1
meas tran xng_full_r when v(xdut.xng)=$&ninth rise=1
meas tran xpg_full_r when v(xdut.xpg)=$&tenth fall=1

* chop falling at 30 ns, crossed pair opens, straight pair closes
meas tran t_edge_f   when v(chop)=$&half fall=1
meas tran xng_off_f  when v(xdut.xng)=$&half fall=1
meas tran xpg_off_f  when v(xdut.xpg)=$&half rise=1
meas tran sng_on_f   when v(xdut.sng)=$&half rise=1
meas tran spg_on_f   when v(xdut.spg)=$&half fall=1
meas tran sng_full_f when v(xdut.sng)=$&ninth rise=1
meas tran spg_full_f when v(xdut.spg)=$&tenth fall=1

* injection seen at the summing nodes
let vdiff = abs(v(sp) - v(sn))
let vcm   = abs((v(sp) + v(sn))/2 - 0.75)
meas tran kick_diff  max vdiff from=9n to=40n
meas tran kick_cm    max vcm   from=9n to=40n

* supply, one edge a sample as the worst case, and static with chop low
meas tran q_edge     integ i(vdd) from=9n to=19n
meas tran i_static   avg i(vdd) from=42n to=50n

let gap_r   = min(xng_on_r, xpg_on_r) - max(sng_off_r, spg_off_r)
let gap_f   = min(sng_on_f, spg_on_f) - max(xng_off_f, xpg_off_f)
let on_r    = max(xng_full_r, xpg_full_r) - t_edge_r
let on_f    = max(sng_full_f, spg_full_f) - t_edge_f
let gap_min_ns   = 1e9*min(gap_r, gap_f)
let gap_max_ns   = 1e9*max(gap_r, gap_f)
let edge_on_ns   = 1e9*max(on_r, on_f)
let kick_diff_mv = 1e3*kick_diff
let kick_cm_mv   = 1e3*kick_cm
let idd_edge_ua  = -1e6*q_edge*10e6
let idd_static_na = -1e9*i_static
echo "bbm_gap_min_ns   = $&gap_min_ns"
echo "bbm_gap_max_ns   = $&gap_max_ns"
echo "edge_to_on_ns    = $&edge_on_ns"
echo "kick_diff_mv     = $&kick_diff_mv"
echo "kick_cm_mv       = $&kick_cm_mv"
echo "idd_10mhz_ua     = $&idd_edge_ua"
echo "idd_static_na    = $&idd_static_na"
.endc

.end
