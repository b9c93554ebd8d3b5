* blocks  Operating points, loop gain, noise and a half-scale step of the macro

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vzero   zero  0  0
vsrcp   srcp  0  dc 0.5 ac 0
vsrcn   srcn  0  dc 0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* settings of the operating points
*-----------------------------------------------------------------------------
vchop   chop  chopstep 0
vt3     t3    0  0
vt4     t4    0  0
vh1     h1    0  0
vh0     h0    0  0

*-----------------------------------------------------------------------------
* phases of the half-scale step
*-----------------------------------------------------------------------------
* The step starts from the straight state's operating point. Chop crosses at
* 20 ns and straightens at 170 ns with track held on. Two samples follow,
* straight at 320 ns and crossed at 510 ns, each read out with the DAC
* plates at vcm.
vstep   chopstep 0  pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0 360n 0 360.1n {vdd})
vtrack  track 0  pwl(0 {vdd} 320n {vdd} 320.1n 0 360n 0 360.1n {vdd} 510n {vdd} 510.1n 0)
vreset  reset 0  pwl(0 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0)
vread   gr    0  pwl(0 0 325n 0 325.5n 1 345n 1 345.5n 0 515n 0 515.5n 1)

*-----------------------------------------------------------------------------
* macro, opened at the amplifier outputs by zero-volt injection sources
*-----------------------------------------------------------------------------
xbias    en ibamp ibtrim ibcm vdd 0 bias
xchop    ap an chop en sp sn vdd 0 chopper
xamp     sp sn aop aon cmc ibamp ibtrim en t4 t3 zero zero zero h1 h0 vdd 0 amplifier
xcmfb    outp outn vcm cmc ibcm en vdd 0 cmfb
xsampler inp inn ap an sp sn outp outn vcm track reset dacp dacn cmpp cmpn vdd 0 sampler
cwsp     sp   0 15f
cwsn     sn   0 15f
cwop     outp 0 30f
cwon     outn 0 30f
ccmpp    cmpp 0 30f
ccmpn    cmpn 0 30f

vinjp   aop  outp dc 0 ac 0
vinjn   aon  outn dc 0 ac 0
iinjp   0    outp dc 0 ac 0

* SAR readout, the plates to vcm through 1 kOhm
bread_p dacp vcm i = (v(gr) / 1k + 1e-12) * (v(dacp) - v(vcm))
bread_n dacn vcm i = (v(gr) / 1k + 1e-12) * (v(dacn) - v(vcm))

.control
set num_threads=1

* Sources change by alter, with no reset, so every run sees one draw of the
* mismatch. Each temperature's figures follow its own celsius line.
* Without its first plain Newton pass, which never converges here, an
* operating point goes straight to gmin stepping and takes half the time
* at -40 C, to the same result.
option noopiter
foreach celsius $TEMPERATURES
  option temp=$celsius
  echo "celsius = $celsius"

  * operating points: chop, drive, codes +8 and -8, search cell both ways
  op
  let out = v(dacp) - v(dacn)
  echo "straight_v = $&out"
  let supply = v(vdd)
  set supply = $&supply
  alter vchop dc = $supply
  op
  let out = v(dacp) - v(dacn)
  echo "crossed_v = $&out"
  alter vchop dc = 0
  alter vsrcp dc = 0.6
  alter vsrcn dc = 0.4
  op
  let out = v(dacp) - v(dacn)
  echo "driven_v = $&out"
  alter vsrcp dc = 0.5
  alter vsrcn dc = 0.5
  alter vt3 dc = $supply
  op
  let out = v(dacp) - v(dacn)
  echo "code_p8_v = $&out"
  alter vt4 dc = $supply
  op
  let out = v(dacp) - v(dacn)
  echo "code_m8_v = $&out"
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vh1 dc = $supply
  op
  let out = v(dacp) - v(dacn)
  echo "cell_low_v = $&out"
  alter vh0 dc = $supply
  op
  let out = v(dacp) - v(dacn)
  echo "cell_high_v = $&out"
  alter vh1 dc = 0
  alter vh0 dc = 0

  * Noise at the plates during track, with the default solver because KLU
  * breaks .noise. The integral holds the amplifier, the resistors and the
  * track switches' own kT/C.
  alter vsrcp ac = 1
  noise v(dacp, dacn) vsrcp dec 40 1k 10G
  let noise_uv = onoise_total * 1e6
  echo "noise_uv = $&noise_uv"
  alter vsrcp ac = 0

  * differential loop gain, injected on one side as in the loop bench
  alter vinjp ac = 1
  ac dec 20 1k 10G
  wrdata loop_v_{$celsius}.txt v(aop) v(aon) v(outp) v(outn)
  alter vinjp ac = 0
  alter iinjp ac = 1
  ac dec 20 1k 10G
  wrdata loop_i_{$celsius}.txt i(vinjp) i(vinjn)
  alter iinjp ac = 0

  * half-scale step, 0.4 V differential
  alter vsrcp dc = 0.7
  alter vsrcn dc = 0.3
  tran 1n 540n
  let out = v(dacp) - v(dacn)
  let held = v(cmpp) - v(cmpn)
  wrdata step_{$celsius}.txt v(chop) out held
  alter vsrcp dc = 0.5
  alter vsrcn dc = 0.5
end
.endc
.end
