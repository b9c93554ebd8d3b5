* noise  Closed-loop noise at the DAC plates during track

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/ocavo_drive.spice

vdd     vdd   0  {vdd}
vcm     vcm   0  0.9
ven     en    0  {vdd}
vtrack  track 0  {vdd}
vzero   zero  0  0
vsrcp   srcp  0  dc 0.5 ac 1
vsrcn   srcn  0  0.5
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

xdut    inp inn vcm en zero track zero zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1

* The default solver, because KLU breaks .noise. The integral holds the
* amplifier, the resistors and the track switches' own kT/C.
noise v(dacp, dacn) vsrcp dec 40 1k 10G
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
