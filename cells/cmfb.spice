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

* The sense node is also tied to vcm, which halves the common-mode loop gain
* for phase margin. No DC current flows into vcm while the outputs sit there.
xrsv   sense vcm   vss  sky130_fd_pr__res_high_po w=0.35 l=22
xcsv   sense vcm   sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* bias input, 10 uA sunk by the bias block
xmbd   ibcm  ibcm  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbu   ibcm  enx   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt1   tail  ibcm  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ 20 uA tail
xmt2   tail  ibcm  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* error amplifier
* sense above vcm starves the cmc diode, which lowers the first-stage loads and the outputs
xm1    cmc   sense tail  tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 14
xm2    dref  vcm   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmd1   cmc   cmc   vss   vss sky130_fd_pr__nfet_01v8 w=2.08 l=1 ad=0.603 as=0.603 pd=4.74 ps=4.74   $ 1/6 of the controlled half of a load
xmd2   dref  dref  vss   vss sky130_fd_pr__nfet_01v8 w=2.08 l=1 ad=0.603 as=0.603 pd=4.74 ps=4.74
xmcl   cmc   enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ loads off in power-down

* wire estimates
cws    sense vss   10f   $ wire estimate
cwc    cmc   vss   20f   $ wire estimate
.ends cmfb
