bias block testbench: start-up, power-down and output currents
*-----------------------------------------------------------------------------
* bias_tb.sp  Bias start-up, power-down and output currents
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.param vsup = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Supplies and enable
*-----------------------------------------------------------------------------

* vdd ramps from 0 in 5 us with en tied high, en drops at 8 us and rises
* again at 12 us.
vblk  vdd   0   pwl(0 0 5u {vsup})
vload vddl  0   pwl(0 0 5u {vsup})
ven   en    0   pwl(0 0 5u {vsup} 8u {vsup} 8.0002u 0 12u 0 12.0002u {vsup})

xb    en ibamp ibtrim ibcm vdd 0 bias

*-----------------------------------------------------------------------------
* Consumer diodes
*-----------------------------------------------------------------------------

xla   da  da  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlc   dc  dc  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlt   dt  dt  vddl vddl sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsa   da  ibamp  0
vsc   dc  ibcm   0
vst   dt  ibtrim 0
cpa   ibamp  0  20f   $ consumer wiring
cpc   ibcm   0  20f
cpt   ibtrim 0  20f

* Use gear integration, because trapezoidal integration rings in the ammeter
* currents for microseconds after each en edge while the node voltages hold.
.options method=gear

.save i(vsa) i(vsc) i(vst) i(vblk) i(ven) @m.xb.xsu1.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 0.5n 14u 0 1n uic

* currents with en high
meas tran ia   avg i(vsa) from=13.8u to=14u
meas tran ic   avg i(vsc) from=13.8u to=14u
meas tran it   avg i(vst) from=13.8u to=14u
meas tran iblk avg i(vblk) from=13.8u to=14u
let idd_ua = -iblk*1e6
meas tran istart avg @m.xb.xsu1.msky130_fd_pr__pfet_01v8[id] from=13.8u to=14u
let startup_na = istart*1e9

* after the supply ramp
meas tran ia_ramp avg i(vsa) from=7.8u to=8u
meas tran ic_ramp avg i(vsc) from=7.8u to=8u
meas tran it_ramp avg i(vst) from=7.8u to=8u
let ramp_err_pct = 100*max(abs(ia_ramp/ia-1), max(abs(ic_ramp/ic-1), abs(it_ramp/it-1)))

* power-down, from the transient
meas tran ia_off avg i(vsa)  from=10u to=11.9u
meas tran ic_off avg i(vsc)  from=10u to=11.9u
meas tran it_off avg i(vst)  from=10u to=11.9u
meas tran ib_off avg i(vblk) from=10u to=11.9u
meas tran ie_off avg i(ven)  from=10u to=11.9u
let off_na = -(ib_off + ie_off)*1e9
let pin_off_na = max(abs(ia_off), max(abs(ic_off), abs(it_off)))*1e9

* settling into 1 % after each start
* A measure that finds no crossing keeps its preset 0.
let tol = 0.01
foreach pin a c t
  let up_hi_$pin = 0
  let up_lo_$pin = 0
  let rp_hi_$pin = 0
  let rp_lo_$pin = 0
  let final = i$pin
  let hi = (1 + tol)*final
  let lo = (1 - tol)*final
  meas tran up_hi_$pin when i(vs$pin)=$&hi cross=last from=12u to=14u
  meas tran up_lo_$pin when i(vs$pin)=$&lo cross=last from=12u to=14u
  meas tran rp_hi_$pin when i(vs$pin)=$&hi cross=last from=0 to=8u
  meas tran rp_lo_$pin when i(vs$pin)=$&lo cross=last from=0 to=8u
end
let wake_ns = (max(up_hi_a, max(up_lo_a, max(up_hi_c, max(up_lo_c, max(up_hi_t, up_lo_t))))) - 12.0001u)*1e9
let ramp_settle_us = max(rp_hi_a, max(rp_lo_a, max(rp_hi_c, max(rp_lo_c, max(rp_hi_t, rp_lo_t)))))*1e6

let ibamp_ua = ia*1e6
let ibcm_ua = ic*1e6
let ibtrim_ua = it*1e6
echo "ibamp_ua = $&ibamp_ua"
echo "ibcm_ua = $&ibcm_ua"
echo "ibtrim_ua = $&ibtrim_ua"
echo "idd_ua = $&idd_ua"
echo "startup_na = $&startup_na"
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_settle_us = $&ramp_settle_us"
echo "wake_ns = $&wake_ns"
echo "off_na = $&off_na"
echo "pin_off_na = $&pin_off_na"
.endc
.end
