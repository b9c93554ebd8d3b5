*-----------------------------------------------------------------------------
* chopper.spice  Transmission-gate chopper at the summing nodes
*-----------------------------------------------------------------------------

.subckt chopper ap an chop en sp sn vdd vss

*-----------------------------------------------------------------------------
* Input buffer
*-----------------------------------------------------------------------------

xbuf1n  chopb  chop   vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbuf1p  chopb  chop   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.25  ad=0.87  as=0.87  pd=6.58  ps=6.58
xbuf2n  chopd  chopb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xbuf2p  chopd  chopb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3  l=0.25  ad=0.87  as=0.87  pd=6.58  ps=6.58

*-----------------------------------------------------------------------------
* Enable
*-----------------------------------------------------------------------------

* In power-down both phases are held off, so no gate conducts and neither
* the signal source nor vcm drives a current through the resistors.
xenn    enb    en     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xenp    enb    en     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58

*-----------------------------------------------------------------------------
* Break-before-make core
*-----------------------------------------------------------------------------

* Both NORs pull up through one header, which only one of them uses at a time.
xnorhp   norhead    enb        vdd        vdd  sky130_fd_pr__pfet_01v8  w=12  l=0.25  ad=3.48  as=3.48  pd=24.58  ps=24.58   $ twice a NOR pfet, so the chop delay hardly moves

* straight phase, NOR of chop, the crossed nfet gate and power-down
xnors1p  straightm  chopd      norhead    vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58   $ series pair, twice the inverter pfet
xnors2p  straight   crossfb    straightm  vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58
xnors1n  straight   chopd      vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnors2n  straight   crossfb    vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnors3n  straight   enb        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* crossed phase, NOR of inverted chop, the straight nfet gate and power-down
xnorx1p  crossm     chopb      norhead    vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58
xnorx2p  cross      straightfb crossm     vdd  sky130_fd_pr__pfet_01v8  w=6  l=0.25  ad=1.74  as=1.74  pd=12.58  ps=12.58
xnorx1n  cross      chopb      vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnorx2n  cross      straightfb vss        vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnorx3n  cross      enb        vss        vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42

*-----------------------------------------------------------------------------
* Gate drivers
*-----------------------------------------------------------------------------

* The pfet gate is driven one stage after the NOR and the nfet gate two
* stages after it, so the nfet gate is the last to fall. Each NOR therefore
* waits for the other phase's nfet gate, delayed by two small inverters to
* widen the break-before-make gap.

* straight
xsinvn   straightb  straight   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsinvp   straightb  straight   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xsngn    sng        straightb  vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  
xsngp    sng        straightb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.25  nf=2  ad=4.64  as=4.64  pd=32.58  ps=32.58
xspgn    spg        straight   vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  
xspgp    spg        straight   vdd  vdd  sky130_fd_pr__pfet_01v8  w=12  l=0.25  ad=3.48  as=3.48  pd=24.58  ps=24.58
xsfb1n   sfbb       sng        vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsfb1p   sfbb       sng        vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsfb2n   straightfb sfbb       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xsfb2p   straightfb sfbb       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58

* crossed
xxinvn   crossb     cross      vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xxinvp   crossb     cross      vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.25  ad=1.16  as=1.16  pd=8.58  ps=8.58
xxngn    xng        crossb     vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xxngp    xng        crossb     vdd  vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.25  nf=2  ad=4.64  as=4.64  pd=32.58  ps=32.58
xxpgn    xpg        cross      vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
xxpgp    xpg        cross      vdd  vdd  sky130_fd_pr__pfet_01v8  w=12  l=0.25  ad=3.48  as=3.48  pd=24.58  ps=24.58
xxfb1n   xfbb       xng        vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xxfb1p   xfbb       xng        vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
xxfb2n   crossfb    xfbb       vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xxfb2p   crossfb    xfbb       vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58

*-----------------------------------------------------------------------------
* Transmission gates
*-----------------------------------------------------------------------------

* At 0.75 V the nfet carries almost all of the current, so it sets Ron. The
* lvt pfet keeps the gate conducting when a chop reversal lifts the summing
* node towards 1 V. All four gates are identical instances.

* straight
xsapn  ap  sng  sp  vss  sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.15  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58   $ 53 ohm at tt, 76 ohm at ss -40 C
xsapp  ap  spg  sp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  nf=2  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ limited by summing-node capacitance
xsann  an  sng  sn  vss  sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.15  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58
xsanp  an  spg  sn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  nf=2  ad=2.32   as=2.32   pd=16.58  ps=16.58

* crossed
xxapn  ap  xng  sn  vss  sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.15  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58
xxapp  ap  xpg  sn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  nf=2  ad=2.32   as=2.32   pd=16.58  ps=16.58
xxann  an  xng  sp  vss  sky130_fd_pr__nfet_01v8_lvt  w=32  l=0.15  nf=4  ad=9.28   as=9.28   pd=64.58  ps=64.58
xxanp  an  xpg  sp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.35  nf=2  ad=2.32   as=2.32   pd=16.58  ps=16.58

*-----------------------------------------------------------------------------
* Wire loads
*-----------------------------------------------------------------------------

cwsng  sng  vss  15f   $ wire estimate
cwspg  spg  vss  15f   $ wire estimate
cwxng  xng  vss  15f   $ wire estimate
cwxpg  xpg  vss  15f   $ wire estimate
cwsp   sp   vss  5f    $ wire estimate
cwsn   sn   vss  5f    $ wire estimate
cwap   ap   vss  5f    $ wire estimate
cwan   an   vss  5f    $ wire estimate

.ends chopper
