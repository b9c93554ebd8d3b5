*-----------------------------------------------------------------------------
* harness.spice  Controller, clock and SAR stand-in around the macro
*-----------------------------------------------------------------------------

* Timing: the clock rises at 2.5 ns + 5 ns k and rst_n is released at 20.1 ns,
* so track rises at 117.5 ns + 100 ns k and each sampling instant falls at
* 157.5 ns + 100 ns k. After each instant the stand-in copies the plates from
* 9 to 14 ns, reads them out at vcm from 4 to 27 ns, raises valid at 17.6 ns
* and drives the rails from 29 to 53 ns.

.subckt harness en_a start_a load_a value4_a value3_a value2_a value1_a value0_a
+ chop_a track_a reset_a trim4_a trim3_a trim2_a trim1_a trim0_a half1_a half0_a
+ tag_a busy_a done_a ok_a dacp dacn cmpp cmpn vcm vdd

*-----------------------------------------------------------------------------
* clock and reset
*-----------------------------------------------------------------------------
* a digital clock: an analog one would put a breakpoint on every edge
vctl    osc_ctl 0 0
aclk    osc_ctl clk osc
.model osc d_osc(cntl_array=[-1 1] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=0
+                rise_delay=1p fall_delay=1p)
* rst_n falls at 5 ns so that the cosimulated controller sees an edge and
* resets. Held low from the start, it was not seen in some builds of the
* library, and the registers kept their power-up values.
vrst    rst_a   0 pwl(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})

* valid is a second digital clock, rising at 175.1 ns + 100 ns k
avalid  osc_ctl valid strobe
.model strobe d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.048 init_phase=72.36
+                   rise_delay=1p fall_delay=1p)

*-----------------------------------------------------------------------------
* SAR stand-in
*-----------------------------------------------------------------------------

* The stand-in's switches are conductances with smooth gates in time, not
* pulse-driven switches, because each pulse corner is a breakpoint that cuts
* the step to a few ps. The gates start with the first sample.

* Every deck that includes the harness keeps its maximum step under half the
* 5 ns clock period, because a 4.9 ns step slipped the clock oscillator by a
* cycle. A step of exactly 1 ns from a clock edge lands on the controller's
* next output change, which once failed to converge.

* phase in ns after each sampling instant
bph     ph 0 v = time * 1e9 - 57.5 - 100 * floor((time * 1e9 - 57.5) / 100)
bon     on 0 v = (time > 150n ? 1 : 0) * (v(en_a) > 0.9 ? 1 : 0)

* gates: hold copy, readout, rail by the sign of the held copy
.func gate(a, b) {0.25 * (1 + tanh((v(ph) - a) / 0.5)) * (1 - tanh((v(ph) - b) / 0.5))}
bgs     gs 0 v = gate(9, 14) * (time > 150n ? 1 : 0)
bgr     gr 0 v = gate(4, 27) * v(on)
bgh     gh 0 v = gate(29, 53) * v(on) * (v(held) >= 0 ? 1 : 0)
bgl     gl 0 v = gate(29, 53) * v(on) * (v(held) < 0 ? 1 : 0)

* ideal mid-rise quantizer of the held comparator-plate voltage
* The plates are copied once a sample into an ideal hold, because codes that
* follow the plates through every phase would flood the controller with events.
eshin   shin 0 cmpp cmpn 1
bsh     held 0 i = (v(gs) / 250 + 1e-12) * (v(held) - v(shin))
csh     held 0 1p
* A DC path for the operating point, whose solver found held singular.
* Its droop over one hold is under 10 uV at full scale.
rsh     held 0 1e10
bcode   code 0 v = max(0, min(1023, floor(v(held) / 1.5625m) + 512))
bq9     q9_a 0 v = {vdd} * (floor(v(code) / 512) - 2 * floor(v(code) / 1024))
bq8     q8_a 0 v = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
bq7     q7_a 0 v = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
bq6     q6_a 0 v = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
bq5     q5_a 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
bq4     q4_a 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bq3     q3_a 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bq2     q2_a 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bq1     q1_a 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bq0     q0_a 0 v = {vdd} * (v(code) - 2 * floor(v(code) / 2))

* comparator input load
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

* DAC plates: vcm for the readout, then a rail by the sample's sign
* The stand-in has its own rail supply, so its current is not the macro's,
* and it idles with the macro, as the SAR cell does in power-down.
* 1 kOhm against the plates' tens of fF gives edges of about 100 ps.
vsar    sar_hi 0 {vdd}
bread_p dacp vcm    i = (v(gr) / 1k + 1e-12) * (v(dacp) - v(vcm))
bread_n dacn vcm    i = (v(gr) / 1k + 1e-12) * (v(dacn) - v(vcm))
bhi_p   dacp sar_hi i = (v(gh) / 1k + 1e-12) * (v(dacp) - v(sar_hi))
blo_p   dacp 0      i = (v(gl) / 1k + 1e-12) * v(dacp)
bhi_n   dacn 0      i = (v(gh) / 1k + 1e-12) * v(dacn)
blo_n   dacn sar_hi i = (v(gl) / 1k + 1e-12) * (v(dacn) - v(sar_hi))

*-----------------------------------------------------------------------------
* controller
*-----------------------------------------------------------------------------
ain     [rst_a en_a start_a load_a value4_a value3_a value2_a value1_a value0_a
+        q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a]
+       [rst_n en start load value4 value3 value2 value1 value0
+        q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] adc

* both vectors are listed from the most significant bit down
actl    [valid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 value4 value3 value2 value1 value0
+        load start en rst_n clk]
+       [live ok done busy tag prbs half1 half0 trim4 trim3 trim2 trim1 trim0 reset track chop] ctl
.model ctl d_cosim(simulation="$ROOT/build/ctl/ocavo_ctl.so")

aout    [chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0 tag busy done ok live]
+       [chop_a track_a reset_a trim4_a trim3_a trim2_a trim1_a trim0_a half1_a half0_a tag_a busy_a done_a ok_a
+        live_a] dac

.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends harness
