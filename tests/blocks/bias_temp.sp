bias block testbench: temperature tracking and supply sensitivity
*-----------------------------------------------------------------------------
* bias_temp.sp  Bias drift over temperature and supply
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.param vsup = 1.8
.temp 27

vdd   vdd  0  {vsup}
xb    vdd ibamp ibtrim ibcm vdd 0 bias

*-----------------------------------------------------------------------------
* Consumers
*-----------------------------------------------------------------------------

* The ibamp consumer is the gm reference, at the input pair's current density.
xref  da  da  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xlc   dc  dc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
xlt   dt  dt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58
vsa   da  ibamp  0
vsc   dc  ibcm   0
vst   dt  ibtrim 0

.save i(vsa) i(vsc) i(vst) @m.xref.msky130_fd_pr__pfet_01v8_lvt[gm]

.control
set num_threads=1

*-----------------------------------------------------------------------------
* Temperature
*-----------------------------------------------------------------------------

dc temp -40 85 1
let gm = @m.xref.msky130_fd_pr__pfet_01v8_lvt[gm]
let ratio = i(vst)/gm
let room = ratio[67]
let drift = 100*(ratio/room - 1)
let ia = i(vsa)*1e6
let it = i(vst)*1e6
let gmu = gm*1e6
let ibamp_m40_ua = ia[0]
let ibamp_27_ua = ia[67]
let ibamp_85_ua = ia[125]
let ibtrim_m40_ua = it[0]
let ibtrim_27_ua = it[67]
let ibtrim_85_ua = it[125]
let gm_m40_us = gmu[0]
let gm_27_us = gmu[67]
let gm_85_us = gmu[125]
let drift_m40_pct = drift[0]
let drift_85_pct = drift[125]
let drift_max_pct = vecmax(abs(drift))
echo "ibamp_m40_ua = $&ibamp_m40_ua"
echo "ibamp_27_ua = $&ibamp_27_ua"
echo "ibamp_85_ua = $&ibamp_85_ua"
echo "ibtrim_m40_ua = $&ibtrim_m40_ua"
echo "ibtrim_27_ua = $&ibtrim_27_ua"
echo "ibtrim_85_ua = $&ibtrim_85_ua"
echo "gm_m40_us = $&gm_m40_us"
echo "gm_27_us = $&gm_27_us"
echo "gm_85_us = $&gm_85_us"
echo "drift_m40_pct = $&drift_m40_pct"
echo "drift_85_pct = $&drift_85_pct"
echo "drift_max_pct = $&drift_max_pct"

*-----------------------------------------------------------------------------
* Supply, worst of three temperatures
*-----------------------------------------------------------------------------

* Each dc run opens a new plot (dc2 to dc4), so the worst case is taken at the end.
foreach celsius -40 27 85
  set temp = $celsius
  dc vdd 1.71 1.89 0.09
  let current = i(vsa)
  let error_a = vecmax(abs(current/current[1] - 1))
  let current = i(vsc)
  let error_c = vecmax(abs(current/current[1] - 1))
  let current = i(vst)
  let error_t = vecmax(abs(current/current[1] - 1))
end
let worst_a = max(dc2.error_a, max(dc3.error_a, dc4.error_a))
let worst_c = max(dc2.error_c, max(dc3.error_c, dc4.error_c))
let worst_t = max(dc2.error_t, max(dc3.error_t, dc4.error_t))
let supply_ibamp_pct = 100*worst_a
let supply_ibcm_pct = 100*worst_c
let supply_ibtrim_pct = 100*worst_t
echo "supply_ibamp_pct = $&supply_ibamp_pct"
echo "supply_ibcm_pct = $&supply_ibcm_pct"
echo "supply_ibtrim_pct = $&supply_ibtrim_pct"
.endc
.end
