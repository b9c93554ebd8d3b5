* step  Full-scale chopper reversal, then two held samples for the hold gain

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vzero   zero  0  0

* full scale, 0.8 V differential about the 0.5 V input common mode
vsrcp   srcp  0  0.9
vsrcn   srcn  0  0.1
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* phases
*-----------------------------------------------------------------------------
* Up to 2.45 us this is the settle bench: chop crosses at 0.2 us and
* straightens at 1.4 us with track held on. Two samples follow, straight at
* 2.45 us and crossed at 2.75 us, each read out with the DAC plates at vcm.
vchop   chop  0  pwl(0 0 0.2u 0 0.2001u {vdd} 1.4u {vdd} 1.4001u 0
+                    2.49u 0 2.4901u {vdd})
vtrack  track 0  pwl(0 {vdd} 2.45u {vdd} 2.4501u 0 2.49u 0 2.4901u {vdd}
+                    2.75u {vdd} 2.7501u 0)
vreset  reset 0  pwl(0 0 2.48u 0 2.4801u {vdd} 2.49u {vdd} 2.4901u 0)
vread   gr    0  pwl(0 0 2.455u 0 2.4555u 1 2.475u 1 2.4755u 0
+                    2.755u 0 2.7555u 1)

xdut    inp inn vcm en chop track reset zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

* SAR readout, the plates to vcm through 1 kOhm
bread_p dacp vcm i = (v(gr) / 1k + 1e-12) * (v(dacp) - v(vcm))
bread_n dacn vcm i = (v(gr) / 1k + 1e-12) * (v(dacn) - v(vcm))

.control
set num_threads=1
option klu
save v(chop) v(dacp) v(dacn) v(cmpp) v(cmpn)
tran 1n 2.78u
let out = v(dacp) - v(dacn)
let held = v(cmpp) - v(cmpn)
wrdata step.txt v(chop) out held
.endc
.end
