* loop  Differential and common-mode loop gain, track and conversion loads

* Both loops are broken by series injection at the amplifier outputs, where
* every common-mode path passes (the cmfb and the feedback resistors, whose
* common-mode path through the input pair's tail is positive), and closed
* again by Middlebrook's combination of a voltage and a current run.

.param track_level=1 vac=1 iac=0

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vchop   chop  0  0
vtrack  track 0  {track_level*vdd}
vreset  reset 0  0
vtrim   trimlo 0 0
vsrcp   srcp  0  0.5
vsrcn   srcn  0  0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro, opened at the amplifier outputs
*-----------------------------------------------------------------------------
xbias    en ibamp ibtrim ibcm vdd 0 bias
xchop    ap an chop en sp sn vdd 0 chopper
xamp     sp sn aop aon cmc ibamp ibtrim en trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 amplifier
xcmfb    outp outn vcm cmc ibcm en vdd 0 cmfb
xsampler inp inn ap an sp sn outp outn vcm track reset dacp dacn cmpp cmpn vdd 0 sampler
cwsp     sp   0 15f
cwsn     sn   0 15f
cwop     outp 0 30f
cwon     outn 0 30f
ccmpp    cmpp 0 30f
ccmpn    cmpn 0 30f

* injection on one side only, the return side first: it holds equal
* differential and common parts, which the post separates
vinjp   aop  outp dc 0 ac {vac}
vinjn   aon  outn dc 0 ac 0
iinjp   0    outp dc 0 ac {iac}

.control
set num_threads=1
save v(aop) v(aon) v(outp) v(outn) i(vinjp) i(vinjn)

* track load
alterparam track_level=1
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1k 10G
wrdata loop_track_v.txt v(aop) v(aon) v(outp) v(outn)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10G
wrdata loop_track_i.txt i(vinjp) i(vinjn)

* conversion load
alterparam track_level=0
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1k 10G
wrdata loop_conversion_v.txt v(aop) v(aon) v(outp) v(outn)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10G
wrdata loop_conversion_i.txt i(vinjp) i(vinjn)
.endc
.end
