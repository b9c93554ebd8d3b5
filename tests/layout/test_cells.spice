*-----------------------------------------------------------------------------
* test_cells.spice  Device test cells of the amplifier layout
*-----------------------------------------------------------------------------

.subckt test_mos d1 d2 g1 g2 s vdd vss
xn  d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
xp  d2 g2 s   vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends test_mos

.subckt test_res a b vss
xr  a b vss sky130_fd_pr__res_high_po w=1.41 l=3.6
.ends test_res

.subckt test_cap top bottom
xc  top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends test_cap
