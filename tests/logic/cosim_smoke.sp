ocavo_ctl d_cosim smoke test
*-----------------------------------------------------------------------------
* cosim_smoke.sp  Controller library phases in ngspice
*-----------------------------------------------------------------------------

.param vdd=1.8

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vclk   clk_a  0  pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
vrst   rst_a  0  pwl(0 0 20n 0 20.1n {vdd})
ven    en_a   0  pwl(0 0 333n 0 333.1n {vdd} 3300n {vdd} 3300.1n 0)
vload  load_a 0  pwl(0 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0)

abridge [clk_a rst_a en_a load_a vdd 0] [clk rst_n en trim_load one zero] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

* Both vectors are listed from the most significant bit down. trim_value is
* 10110 (code -6), loaded at 200 ns. The library path is relative, so the
* deck must run from the project top directory.
acosim [zero zero zero zero zero zero zero zero zero zero zero
+       one zero one one zero trim_load zero en rst_n clk]
+      [live_tag trim_ok trim_done trim_busy chop_tag prbs_out half1 half0
+       trim4 trim3 trim2 trim1 trim0 reset track chop] ctl
.model ctl d_cosim(simulation="./build/ctl/ocavo_ctl.so")

adac [chop track reset prbs_out trim4 trim3 trim2 trim1 trim0]
+    [chop_a track_a reset_a prbs_a trim4_a trim3_a trim2_a trim1_a trim0_a] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.1n 3600n

* failed measures keep their old value, so every one starts at a sentinel
let rise_first = -1
let rise_second = -1
let fall_first = -1
let reset_up = -1
let reset_down = -1
let chop_up = -1
meas tran rise_first  when v(track_a)=0.9 rise=1 td=333n
meas tran rise_second when v(track_a)=0.9 rise=2 td=333n
meas tran fall_first  when v(track_a)=0.9 fall=1 td=333n
meas tran reset_up    when v(reset_a)=0.9 rise=1 td=333n
meas tran reset_down  when v(reset_a)=0.9 fall=2 td=333n
meas tran chop_up     when v(chop_a)=0.9  rise=1

let prbs_chop = abs(v(chop_a) - v(prbs_a))
let prbs_gap = -1
meas tran track_idle  max v(track_a) from=50n to=330n
meas tran reset_idle  min v(reset_a) from=50n to=330n
meas tran track_off   max v(track_a) from=3320n to=3600n
meas tran reset_off   min v(reset_a) from=3320n to=3600n
meas tran chop_off    max v(chop_a)  from=3320n to=3600n
meas tran prbs_gap    max prbs_chop  from=$&rise_first to=3300n
meas tran trim4_level find v(trim4_a) at=300n
meas tran trim3_level find v(trim3_a) at=300n
meas tran trim2_level find v(trim2_a) at=300n
meas tran trim1_level find v(trim1_a) at=300n
meas tran trim0_level find v(trim0_a) at=300n

let wake_ns    = (rise_first - 333e-9) * 1e9
let period_ns  = (rise_second - rise_first) * 1e9
let track_ns   = (fall_first - rise_first) * 1e9
let reset_ns   = (reset_down - reset_up) * 1e9
let reset_at   = (reset_up - rise_first) * 1e9
let chop_ticks = (chop_up - rise_first) / 5e-9
let chop_phase = chop_ticks - 20 * floor(chop_ticks / 20 + 0.5)
let trim_loaded = 16 * (trim4_level gt 0.9) + 8 * (trim3_level gt 0.9) + 4 * (trim2_level gt 0.9)
+               + 2 * (trim1_level gt 0.9) + (trim0_level gt 0.9)

let failures = 0
if rise_first lt 0 or rise_second lt 0 or fall_first lt 0 or reset_up lt 0 or reset_down lt 0 or chop_up lt 0
  echo "FAIL a phase edge is missing"
  let failures = failures + 1
end
* 2 synchronizer clocks and 16 wake ticks, then up to a whole sample
if wake_ns gt 195 or wake_ns lt 85
  echo "FAIL first track $&wake_ns ns after en"
  let failures = failures + 1
end
if abs(period_ns - 100) gt 0.5
  echo "FAIL sample period $&period_ns ns"
  let failures = failures + 1
end
if abs(track_ns - 40) gt 0.5
  echo "FAIL track high for $&track_ns ns"
  let failures = failures + 1
end
if abs(reset_at - 95) gt 0.5 or abs(reset_ns - 5) gt 0.5
  echo "FAIL reset high from $&reset_at ns for $&reset_ns ns"
  let failures = failures + 1
end
if abs(chop_phase) gt 0.05
  echo "FAIL chop rose $&chop_phase ticks away from a sample start"
  let failures = failures + 1
end
if track_idle gt 0.1 or reset_idle lt 1.7 or track_off gt 0.1 or reset_off lt 1.7 or chop_off gt 0.1
  echo "FAIL switches not parked while en is low"
  let failures = failures + 1
end
if prbs_gap lt 0 or prbs_gap gt 0.9
  echo "FAIL chop differs from prbs_out"
  let failures = failures + 1
end
if trim_loaded ne 22
  echo "FAIL trim reads $&trim_loaded after loading 22 (10110)"
  let failures = failures + 1
end

echo "wake_ns = $&wake_ns"
echo "period_ns = $&period_ns"
echo "track_ns = $&track_ns"
echo "reset_ns = $&reset_ns"
echo "chop_rise_ns = $&chop_up"
echo "trim_loaded = $&trim_loaded"
echo "failures = $&failures"

* the sample that carries the first chop high, read mid-tick
set chop_start = $&chop_up
linearize v(track_a) v(reset_a) v(chop_a)
echo "tick  time_ns  track  reset  chop"
let row = 0
while row lt 21
  let tick = row - 1
  if tick lt 0
    let tick = 19
  end
  let probe = $chop_start + (row - 1) * 5e-9 + 2.5e-9
  let index = floor(probe / 0.1e-9 + 0.5)
  let probe_ns = probe * 1e9
  let track_bit = v(track_a)[index] gt 0.9
  let reset_bit = v(reset_a)[index] gt 0.9
  let chop_bit  = v(chop_a)[index] gt 0.9
  echo "$&tick  $&probe_ns  $&track_bit  $&reset_bit  $&chop_bit"
  let row = row + 1
end

.endc

.end
