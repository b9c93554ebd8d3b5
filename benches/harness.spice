*-----------------------------------------------------------------------------
* harness.spice  Controller, clock and SAR stand-in around the macro
*-----------------------------------------------------------------------------

* Timing: the clock rises at 2.5 ns + 5 ns k and rst_n is released at 20.1 ns,
* so track rises at 117.5 ns + 100 ns k and each sampling instant falls at
* 157.5 ns + 100 ns k. The stand-in's readout, valid and rail phases below are
* placed on that grid.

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
vrst    rst_a   0 pwl(0 0 20n 0 20.1n {vdd})
vvalid  valid_a 0 pulse(0 {vdd} 175.1n 0.1n 0.1n 4.8n 100n)

*-----------------------------------------------------------------------------
* SAR stand-in
*-----------------------------------------------------------------------------

* ideal mid-rise quantizer of the held comparator-plate voltage
* The plates are copied once a sample into an ideal hold, because codes that
* follow the plates through every phase would flood the controller with events.
eshin   shin 0 cmpp cmpn 1
vshwin  shwin 0 pulse(0 1 168n 0.1n 0.1n 1n 100n)
ssh     shin held shwin 0 readsw
csh     held 0 1p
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
vsar    sar_hi 0 {vdd}
vread   read_t 0 pulse(0 1 160n 0.1n 0.1n 25n 100n)
vrail   rail_t 0 pulse(0 1 186n 0.1n 0.1n 25.5n 100n)
bread   read 0 v = v(read_t) * (v(en_a) > 0.9 ? 1 : 0)
brail   rail 0 v = v(rail_t) * (v(en_a) > 0.9 ? 1 : 0)
adff    sign_d valid null null sign_q sign_qb dff
aqs     [sign_q sign_qb] [sign_hi sign_lo] dac
sread_p dacp vcm  read 0 readsw
sread_n dacn vcm  read 0 readsw
bhi_p   hi_p 0 v = v(rail) * v(sign_hi) / {vdd}
blo_p   lo_p 0 v = v(rail) * v(sign_lo) / {vdd}
shi_p   dacp sar_hi hi_p 0 readsw
slo_p   dacp 0    lo_p 0 readsw
shi_n   dacn 0    hi_p 0 readsw
slo_n   dacn sar_hi lo_p 0 readsw
.model readsw sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

*-----------------------------------------------------------------------------
* controller
*-----------------------------------------------------------------------------
ain     [rst_a en_a start_a load_a value4_a value3_a value2_a value1_a value0_a
+        q9_a q8_a q7_a q6_a q5_a q4_a q3_a q2_a q1_a q0_a valid_a]
+       [rst_n en start load value4 value3 value2 value1 value0
+        q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid] adc
abit    q9 sign_d buf
.model buf d_buffer(rise_delay=100p fall_delay=100p)

* both vectors are listed from the most significant bit down
actl    [valid q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 value4 value3 value2 value1 value0
+        load start en rst_n clk]
+       [ok done busy tag prbs half1 half0 trim4 trim3 trim2 trim1 trim0 reset track chop] ctl
.model ctl d_cosim(simulation="$ROOT/build/ctl/ocavo_ctl.so")

aout    [chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0 tag busy done ok]
+       [chop_a track_a reset_a trim4_a trim3_a trim2_a trim1_a trim0_a half1_a half0_a tag_a busy_a done_a ok_a] dac

.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.ends harness
