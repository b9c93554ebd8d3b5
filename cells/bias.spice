*-----------------------------------------------------------------------------
* bias.spice  Constant-gm bias generator with start-up
*-----------------------------------------------------------------------------

.subckt bias en ibamp ibtrim ibcm vdd vss

*-----------------------------------------------------------------------------
* Enable buffer
*-----------------------------------------------------------------------------

xi1n  enb    en    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi1p  enb    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xi2n  enp    enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xi2p  enp    enb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

*-----------------------------------------------------------------------------
* Supply switch
*-----------------------------------------------------------------------------

* Every core PMOS source and the core resistor hang on vsw, so the switch's
* drop is common to both core branches and cancels out of the core current.
xsw   vsw    enb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.15 nf=1 ad=5.8    as=5.8    pd=40.58 ps=40.58  $ 2 mV drop at 15 uA

*-----------------------------------------------------------------------------
* Core
*-----------------------------------------------------------------------------

* beta multiplier, K = 4
xm1   a      a     vsw  vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ 5 uA at the input pair's density, gm/ID 12
xm2a  d2     a     sr   vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ four units of xm1
xm2b  d2     a     sr   vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58
xm2c  d2     a     sr   vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58
xm2d  d2     a     sr   vdd  sky130_fd_pr__pfet_01v8_lvt w=12   l=1    nf=1 ad=3.48   as=3.48   pd=24.58 ps=24.58
xr1   vsw    sr    vss       sky130_fd_pr__res_high_po   w=0.69 l=32.7                                              $ 16 k, gm1 R1 = 0.98

* xm2e holds xm2's drain a fixed depth below vsw.  Without it that drain
* follows vdd and the core current moved by 2 % over the supply range.
xm2e  b      vpc   d2   vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=0.5  nf=1 ad=6.96   as=6.96   pd=48.58 ps=48.58
xm9   vpc    vpc   vsw  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ standard vt puts vpc 1.3 V below vsw
xm10  vpc    b     vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=2    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1.1 uA

* nmos mirror, wide-swing cascode
xm3c  a      vcas  n3   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ short, only holds n3
xm3   n3     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ gm/ID 13, long for mirror accuracy
xm4c  b      vcas  n4   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xm4   n4     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ unit of every output sink

* cascode gate
xm5   vcas   a     vsw  vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=1    nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 1.7 uA
xm6   vcas   vcas  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ gm/ID 5, vcas 0.25 V above b

*-----------------------------------------------------------------------------
* Trim reference
*-----------------------------------------------------------------------------

* ibtrim is Vgs(xm7) / R3 rather than a copy of the core current, because
* a copy drifts by about 20 % against the input pair's gm over temperature.
* The xm7 density sets the slope that makes ibtrim follow that gm.
xm7p  x      a     vsw  vdd  sky130_fd_pr__pfet_01v8_lvt w=6    l=1    nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 2.5 uA
xm7   x      y     vss  vss  sky130_fd_pr__nfet_01v8     w=0.7  l=2    nf=1 ad=0.203  as=0.203  pd=1.98  ps=1.98   $ gm/ID 8, density sets the Vgs slope
xm8   ibtrim x     y    vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ lvt keeps x below vsw at ss, -40 C
xr3   y      vss   vss       sky130_fd_pr__res_high_po   w=0.69 l=427                                               $ 200 k, same width as xr1 for equal TC

*-----------------------------------------------------------------------------
* Output sinks
*-----------------------------------------------------------------------------

* ibamp, 4 units
xoa1  oa     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xoa2  oa     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xoa3  oa     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xoa4  oa     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xoac  ibamp  vcas  oa   vss  sky130_fd_pr__nfet_01v8     w=16   l=0.5  nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58  $ same density as xm4c

* ibcm, 2 units
xoc1  oc     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xoc2  oc     b     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
xocc  ibcm   vcas  oc   vss  sky130_fd_pr__nfet_01v8     w=8    l=0.5  nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

*-----------------------------------------------------------------------------
* Start-up
*-----------------------------------------------------------------------------

* xsu1 pulls s up only while b is low, so it draws tens of nA once the
* core runs.  s is preset high while en is low to shorten the wake.  vpc
* must be pulled down as well, because xm9 carries no current while b is
* low and a vpc left near vsw holds xm2e off in a second zero state.
xsu1  s      b     vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak, loses to xsu2 at every corner
xsu2  s      b     vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xsu3  a      s     t    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ kick into the core's pmos gate
xsu4  t      enp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xsu5  vpc    s     t2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ frees the xm2e cascode
xsu6  t2     enp   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ own tail, a shared one joins a to vpc
xsu7  s      enp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*-----------------------------------------------------------------------------
* Power-down clamps
*-----------------------------------------------------------------------------

xpd1  a      enp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd2  b      enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd3  vcas   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xpd4  x      enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

*-----------------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------------

cw1   a      vss   5f   $ wire estimate
cw2   b      vss   10f  $ wire estimate
cw3   vcas   vss   10f  $ wire estimate
cw4   vsw    vss   10f  $ wire estimate

.ends bias
