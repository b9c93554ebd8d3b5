* step  Full-scale chopper reversal with track held on, the judged reference

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vzero   zero  0  0

* full scale, 0.8 V differential about the 0.5 V input common mode
vsrcp   srcp  0  0.9
vsrcn   srcn  0  0.1
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

* This is the settle bench: chop crosses at 0.2 us and straightens at 1.4 us.
* No fit reads this record.
vchop   chop  0  pwl(0 0 0.2u 0 0.2001u {vdd} 1.4u {vdd} 1.4001u 0)

xdut    inp inn vcm en chop track zero zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1
option klu
save v(chop) v(dacp) v(dacn)
tran 1n 2.45u
let out = v(dacp) - v(dacn)
wrdata step.txt v(chop) out
.endc
.end
