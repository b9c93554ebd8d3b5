*-----------------------------------------------------------------------------
* sampler.spice  Feedback network, sampling capacitors and their switches
*-----------------------------------------------------------------------------

.subckt sampler inp inn ap an sp sn outp outn vcm track reset dacp dacn cmpp cmpn vdd vss

*-----------------------------------------------------------------------------
* Feedback network
*-----------------------------------------------------------------------------

* Rf is one strip and Rin three strips in parallel, all 10 um wide, so the
* sheet, the width bias and the heads track. Rin is Rf less the 200 ohm
* source and the 53 ohm chopper gate at tt, which makes R1 = Rin + Ron +
* source equal to Rf.
* Each input resistor carries about 130 uA of common-mode current ahead of
* the chopper, so its mismatch gives an offset part that reverses with
* chop. Three wide strips hold that part near 0.09 mV sigma.
.param strip_width = 10
.param rf_length   = 47.93                      $ 1600 ohm at tt, 1.6 ohm sigma
.param rin_length  = 123.03                     $ 4041 ohm a strip, 1347 ohm for three, 0.47 ohm sigma

xrinp1 inp   ap  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrinp2 inp   ap  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrinp3 inp   ap  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrinn1 inn   an  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrinn2 inn   an  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrinn3 inn   an  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rin_length}
xrfp   outp  sp  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rf_length}
xrfn   outn  sn  vss  sky130_fd_pr__res_high_po  w={strip_width}  l={rf_length}

*-----------------------------------------------------------------------------
* Sampling capacitors
*-----------------------------------------------------------------------------

* four 250 fF units a side, top plate (c0) on the comparator side
xcp1  cmpp  dacp  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcp2  cmpp  dacp  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcp3  cmpp  dacp  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcp4  cmpp  dacp  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcn1  cmpn  dacn  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcn2  cmpn  dacn  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcn3  cmpn  dacn  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03
xcn4  cmpn  dacn  sky130_fd_pr__cap_mim_m3_1  w=11.03  l=11.03

*-----------------------------------------------------------------------------
* Switches
*-----------------------------------------------------------------------------

* track, sized at the middle of the 0.5 to 1.3 V range where both devices are weak
xtpn  outp  tng  dacp  vss  sky130_fd_pr__nfet_01v8_lvt  w=128  l=0.15  nf=16  ad=37.12  as=37.12  pd=256.58  ps=256.58   $ 26 ohm at tt, 55 ohm at ss -40 C, worst case over the range
xtpp  outp  tpg  dacp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=300  l=0.35  nf=30  ad=87     as=87     pd=600.58  ps=600.58   $ wide, it carries the top half
xtnn  outn  tng  dacn  vss  sky130_fd_pr__nfet_01v8_lvt  w=128  l=0.15  nf=16  ad=37.12  as=37.12  pd=256.58  ps=256.58
xtnp  outn  tpg  dacn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=300  l=0.35  nf=30  ad=87     as=87     pd=600.58  ps=600.58

* reset, DAC plates to vcm
xrpn  dacp  rng  vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.15  nf=4   ad=11.6   as=11.6   pd=80.58   ps=80.58    $ empties 1 pF in a 5 ns reset
xrpp  dacp  rpg  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=0.35  nf=4   ad=11.6   as=11.6   pd=80.58   ps=80.58
xrnn  dacn  rng  vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.15  nf=4   ad=11.6   as=11.6   pd=80.58   ps=80.58
xrnp  dacn  rpg  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=40   l=0.35  nf=4   ad=11.6   as=11.6   pd=80.58   ps=80.58

* comparator side, kept small because its charge lands on the held plates
xcpn  cmpp  cng  vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=24   l=0.15  nf=4   ad=6.96   as=6.96   pd=48.58   ps=48.58
xcpp  cmpp  cpg  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35  nf=4   ad=6.96   as=6.96   pd=48.58   ps=48.58
xcnn  cmpn  cng  vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=24   l=0.15  nf=4   ad=6.96   as=6.96   pd=48.58   ps=48.58
xcnp  cmpn  cpg  vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35  nf=4   ad=6.96   as=6.96   pd=48.58   ps=48.58

*-----------------------------------------------------------------------------
* Input buffers
*-----------------------------------------------------------------------------

xbt1n  trb  track  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbt1p  trb  track  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xbt2n  tr   trb    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbt2p  tr   trb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xbr1n  rsb  reset  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbr1p  rsb  reset  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xbr2n  rs   rsb    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbr2p  rs   rsb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58

*-----------------------------------------------------------------------------
* Phase generator
*-----------------------------------------------------------------------------

* Every phase is one static gate followed by its driver. The pfet gate is
* driven one stage after the phase node and the nfet gate two stages after
* it, so the nfet gate is the last to open. Each interlock reads that nfet
* gate through slow inverters.

* comparator side, on while track or reset is high or the reset switch is
* still closed, which holds it through the reset-to-track edge
xc1p  cm1  tr   vdd  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58   $ three in series
xc2p  cm2  rs   cm1  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58
xc3p  cb   rfb  cm2  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58
xc1n  cb   tr   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xc2n  cb   rs   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xc3n  cb   rfb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xc4n  c    cb   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
xc4p  c    cb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58   ps=4.58

* The track switches open only after the delayed comparator-side nfet gate
* (cd) has fallen, so bottom-plate order holds at every corner. cd counts
* only while reset is low, so it cannot close the track switches when reset
* closes the comparator side again.
xd1n  cd1  cng  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ keeps the track switches 1.2 ns behind at ff
xd1p  cd1  cng  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xd2n  cd2  cd1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd2p  cd2  cd1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xd3n  cd3  cd2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd3p  cd3  cd2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xd4n  cd   cd3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd4p  cd   cd3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* track hold, holdb = not(tr or (cd and rsb))
xh1n  holdb  tr   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xh2n  holdb  cd   hm   vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xh3n  hm     rsb  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xh1p  hp     tr   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xh2p  holdb  cd   hp   vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xh3p  holdb  rsb  hp   vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58

* track, NOR of holdb and the reset interlock
xt1p  tm   holdb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.25  ad=2.32  as=2.32  pd=16.58  ps=16.58
xt2p  t    rfb    tm   vdd  sky130_fd_pr__pfet_01v8  w=8  l=0.25  ad=2.32  as=2.32  pd=16.58  ps=16.58
xt1n  t    holdb  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xt2n  t    rfb    vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58

* reset, NOR of rsb and the track interlock
xr1p  rm   rsb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xr2p  r    tfb  rm   vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xr1n  r    rsb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xr2n  r    tfb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

*-----------------------------------------------------------------------------
* Gate drivers and interlock delays
*-----------------------------------------------------------------------------

* comparator side
xcpgn  cpg  c    vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcpgp  cpg  c    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcbn   cb2  c    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xcbp   cb2  c    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcngn  cng  cb2  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcngp  cng  cb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58

* track, about 2 pF on the pfet gates
xtpgn  tpg  t    vss  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xtpgp  tpg  t    vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=0.25  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58
xtbn   tb   t    vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58
xtbp   tb   t    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.25        ad=0.58   as=0.58   pd=4.58   ps=4.58
xtngn  tng  tb   vss  vss  sky130_fd_pr__nfet_01v8  w=8   l=0.15  nf=2  ad=2.32   as=2.32   pd=16.58  ps=16.58
xtngp  tng  tb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.25  nf=2  ad=4.64   as=4.64   pd=32.58  ps=32.58
xtf1n  tf1  tng  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xtf1p  tf1  tng  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xtf2n  tfb  tf1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xtf2p  tfb  tf1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* reset
xrpgn  rpg  r    vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xrpgp  rpg  r    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xrbn   rb   r    vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xrbp   rb   r    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.25  ad=0.58  as=0.58  pd=4.58  ps=4.58
xrngn  rng  rb   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xrngp  rng  rb   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xrf1n  rf1  rng  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrf1p  rf1  rng  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xrf2n  rfb  rf1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrf2p  rfb  rf1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.35  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

*-----------------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------------

cwtpg  tpg   vss  20f   $ wire estimate
cwtng  tng   vss  20f   $ wire estimate
cwcpg  cpg   vss  10f   $ wire estimate
cwcng  cng   vss  10f   $ wire estimate
cwrpg  rpg   vss  10f   $ wire estimate
cwrng  rng   vss  10f   $ wire estimate
cwdp   dacp  vss  10f   $ wire estimate
cwdn   dacn  vss  10f   $ wire estimate
cwcp   cmpp  vss  5f    $ wire estimate
cwcn   cmpn  vss  5f    $ wire estimate
cwop   outp  vss  10f   $ wire estimate
cwon   outn  vss  10f   $ wire estimate

.ends sampler
