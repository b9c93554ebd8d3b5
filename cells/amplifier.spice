*-----------------------------------------------------------------------------
* amplifier.spice  Two-stage Miller amplifier, Monticelli class-AB output
*-----------------------------------------------------------------------------

*-----------------------------------------------------------------------------
* trim cell: one binary-weighted source, steered to a load or dumped
*-----------------------------------------------------------------------------
.subckt amplifier_trim_cell src b1 b2 on sgn sgnb vdd vss
* input buffers
xmon1n onb   on    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon1p onb   on    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon2n onx   onb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon2p onx   onb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* enable and dump; the dump pfet conducts once src rises above its threshold
xmen   steer onb   src   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdump vss   onx   src   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering, sign low feeds b1
xms1   b1    sgn   steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2   b2    sgnb  steer vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends amplifier_trim_cell

*-----------------------------------------------------------------------------
* amplifier
*-----------------------------------------------------------------------------
.subckt amplifier sp sn outp outn cmc ibamp ibtrim en trim4 trim3 trim2 trim1 trim0 half1 half0 vdd vss

* enable buffers
* Logic pfets are 0.25 um long: at 0.15 um they leak about 50 nA/um at ff, 85 C.
xmen1n enb   en    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen1p enb   en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen2n enx   enb   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen2p enx   enb   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94

* bias input, 20 uA sunk by the bias block
xmbd   ibamp ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ gm/ID 10 at 20 uA
xmbu   ibamp enx   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ parks the mirror off

* tail, 200 uA as ten unit copies of the diode
xmt0   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt3   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt4   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt5   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt6   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt7   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt8   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt9   tail  ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, four units a side for the common-centroid layout
* W 240 um, L 1 um a side keeps the macro-referred sigma near 2 mV; gm/ID 12 at 100 uA
xm1a   b1    sp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1b   b1    sp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1c   b1    sp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1d   b1    sp    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2a   b2    sn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2b   b2    sn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2c   b2    sn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2d   b2    sn    tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* first-stage loads, 120 uA a side, gate from the cmfb
* The loads mismatch straight into the first-stage outputs. L 4 um at gm/ID 7
* cuts their share of the raw offset from 1.9 to about 0.7 mV.
* No load is fixed: if the outputs ever rise far enough to starve the input
* pair, the cmfb can then turn every load off and pull them back.
xml1a  b1    cmc   vss   vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml1b  b1    cmc   vss   vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2a  b2    cmc   vss   vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2b  b2    cmc   vss   vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

*-----------------------------------------------------------------------------
* class-AB output
*-----------------------------------------------------------------------------

* reference stacks, 10 uA each
xmrn   vbn   ibamp vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdn1   vbn   vbn   nmid  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ matches the floating nfet
xdn2   nmid  nmid  vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 ad=0.415 as=0.415 pd=3.44 ps=3.44 $ 1/52 of the output nfet
xmrp   vbp   nmid  vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 ad=0.415 as=0.415 pd=3.44 ps=3.44
xdp1   vbp   vbp   pmid  pmid sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the floating pfet
xdp2   pmid  pmid  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=0.35 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ 1/52 of the output pfet

* feed reference, 20 uA from two copies of the nmid diode
* The feeds mismatch straight into the first-stage outputs, so they are long
* and run at gm/ID 6. They take their own diode of the same size, because a
* long copy of the short ibamp diode carried a third of the current.
xmfs1  fref  nmid  vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 ad=0.415 as=0.415 pd=3.44 ps=3.44
xmfs2  fref  nmid  vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.43 l=0.5 ad=0.415 as=0.415 pd=3.44 ps=3.44
xmfd   fref  fref  vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfu   fref  enx   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ feeds off in power-down

* power switch in the output pfet sources
* lvt output pfets leak about 0.2 uA/um at ff 85 C; the stacked svt switch blocks it in power-down
xmsw   vsw   enb   vdd   vdd sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=20 ad=60.9 as=60.9 pd=417.69 ps=417.69

* side 1 drives outn
xma1   a1    fref  vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ 20 uA into the floating pair
xmfn1  a1    vbn   b1    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp1  b1    vbp   a1    a1  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmon1  outn  b1    vss   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=86 ps=86      $ 520 uA at gm/ID 12, output pole clear of the crossover with low passives at ss, 85 C
xmop1  outn  a1    vsw   vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=45.2 as=45.2 pd=320 ps=320 $ 520 uA
xcb1   outn  zb1   sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5                                              $ 1.2 pF on the nfet gate only, GBW near 150 MHz
xrb1   zb1   b1    vss sky130_fd_pr__res_high_po w=1.41 l=3.6                                           $ about 1.2 k, zero in the left half-plane near 140 MHz
xra1   za1   a1    vss sky130_fd_pr__res_high_po w=1.41 l=1.5

* side 2 drives outp
xma2   a2    fref  vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfn2  a2    vbn   b2    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfp2  b2    vbp   a2    a2  sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmon2  outp  b2    vss   vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=86 ps=86
xmop2  outp  a2    vsw   vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30 ad=45.2 as=45.2 pd=320 ps=320
xcb2   outp  zb2   sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrb2   zb2   b2    vss sky130_fd_pr__res_high_po w=1.41 l=3.6
xra2   za2   a2    vss sky130_fd_pr__res_high_po w=1.41 l=1.5

* power-down clamps
* The PMOS gates a1 and a2 are left unclamped: clamped to vdd while b is held
* low, the lvt floating pfet between them leaked 1 uA a side at ff, 85 C. They
* follow b down instead, and the open power switch cuts the output pfets off.
xmcb1  b1    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcb2  b2    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcn   vbn   enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcp   vbp   enx   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

*-----------------------------------------------------------------------------
* trim DAC
*-----------------------------------------------------------------------------

* 4 uA sunk by the bias block, shared by 13 unit diodes, sets units of 0.31 uA
* one unit over gm1 is 0.25 mV at the amplifier input, 0.5 mV at the macro input
* Diode and sources are the same unit device: a 13 um diode against 1 um units
* gave twice the intended unit current through the narrow-width effect. lvt
* keeps the ibtrim pin high enough for the bias block's output to saturate.
xmtd0  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd1  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd2  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd3  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd4  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd5  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd6  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd7  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd8  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd9  ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd10 ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd11 ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd12 ibtrim ibtrim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtu   ibtrim enx   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmu0   s0    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1a  s1    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1b  s1    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2a  s2    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2b  s2    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2c  s2    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2d  s2    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3a  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3b  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3c  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3d  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3e  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3f  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3g  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3h  s3    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuh   sh    ibtrim vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit, search cell

* sign buffers, shared by the magnitude bits
xmsg1n sgb   trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsg1p sgb   trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsg2n sgx   sgb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsg2p sgx   sgb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhs1n hsb   half0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhs1p hsb   half0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhs2n hsx   hsb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhs2p hsx   hsb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* a positive code (sign low) feeds b1, which raises outp - outn and lowers
* the held voltage, so the code cancels a positive held offset
xt0    s0    b1 b2 trim0 sgx sgb vdd vss amplifier_trim_cell
xt1    s1    b1 b2 trim1 sgx sgb vdd vss amplifier_trim_cell
xt2    s2    b1 b2 trim2 sgx sgb vdd vss amplifier_trim_cell
xt3    s3    b1 b2 trim3 sgx sgb vdd vss amplifier_trim_cell
xth    sh    b1 b2 half1 hsx hsb vdd vss amplifier_trim_cell

.ends amplifier
