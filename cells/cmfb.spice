*-----------------------------------------------------------------------------
* cmfb.spice  Resistive common-mode feedback
*-----------------------------------------------------------------------------

.subckt cmfb outp outn vcm cmc ibcm en vdd vss

* enable buffers
xmen1n enb   en    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen1p enb   en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmen2n enx   enb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen2p enx   enb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sense
* 40 k a side loads each output by 10 uA at full scale; the caps keep the sense fast
xrsp   outp  sense vss  sky130_fd_pr__res_high_po w=0.35 l=44
xrsn   outn  sense vss  sky130_fd_pr__res_high_po w=0.35 l=44
xcsp   outp  sense sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcsn   outn  sense sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* The sense node is also tied to vcm, which cuts the common-mode loop gain
* to a third for phase margin. The tie's capacitor, with the error amplifier's
* gate, keeps the same third at high frequency. No DC current flows into vcm
* while the outputs sit there.
xrsv   sense vcm   vss  sky130_fd_pr__res_high_po w=0.35 l=11
xcsv   sense vcm   sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35

* bias input, 10 uA sunk by the bias block
xmbd   ibcm  ibcm  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbu   ibcm  enx   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt1   tail  ibcm  vdd   vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=9 ad=6.5 as=6.5 pd=54 ps=54      $ 90 uA tail, so the cmc diodes keep the load gate pole near 60 MHz

* error amplifier
* sense above vcm starves the cmc diode, which lowers the first-stage loads and the outputs
xm1    cmc   sense tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=5.8 as=5.8 pd=44 ps=44 $ wide for the tail's headroom at ss, -40 C
xm2    dref  vcm   tail  tail sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=5.8 as=5.8 pd=44 ps=44
xmd1   cmc   cmc   vss   vss sky130_fd_pr__nfet_01v8 w=5.7 l=4 ad=1.65 as=1.65 pd=12.5 ps=12.5   $ same length as the loads, sized so that each diode takes half the tail
xmd2   dref  dref  vss   vss sky130_fd_pr__nfet_01v8 w=5.7 l=4 ad=1.65 as=1.65 pd=12.5 ps=12.5
xmcl   cmc   enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ loads off in power-down

* wire estimates
cws    sense vss   10f   $ wire estimate
cwc    cmc   vss   20f   $ wire estimate
.ends cmfb
