* powerup  Supply ramped from 0 V in 5 us with en and track tied high

* A start-up check without the controller, all nodes at 0 V. The output
* 1 us after the ramp is compared with the operating point at full supply,
* which the kit's solver finds with the bias running.

.include $ROOT/cells/ocavo_drive.spice

*-----------------------------------------------------------------------------
* supplies and sources
*-----------------------------------------------------------------------------
.param from_zero=0
vdd     vdd   0  pwl(0 {vdd*(1-from_zero)} 5u {vdd})
vcm     vcm   0  0.9
vzero   zero  0  0

* half scale, 0.4 V differential about the 0.5 V input common mode
vsrcp   srcp  0  0.7
vsrcn   srcn  0  0.3
rsrcp   srcp  inp 200
rsrcn   srcn  inn 200

*-----------------------------------------------------------------------------
* macro, en and track tied to the supply
*-----------------------------------------------------------------------------
xdut    inp inn vcm vdd zero vdd zero zero zero zero zero zero zero zero
+       dacp dacn cmpp cmpn vdd 0 ocavo_drive
ccmpp   cmpp 0 30f
ccmpn   cmpn 0 30f

.control
set num_threads=1

* KLU also lets the operating point converge where the default solver fell
* back to a transient one
option klu
save v(dacp) v(dacn)

* More Newton iterations for the operating point at full supply. With the
* start-up fault planted, the default 100 failed at ss, -40 C and the
* transient fallback did not finish within the time-out.
option itl1=1000

* operating point at full supply
op
let settled = v(dacp) - v(dacn)
echo "settled_v = $&settled"

* the ramp from 0 V
alterparam from_zero=1
reset
option klu
tran 1n 6u uic
meas tran ramped_p find v(dacp) at=6u
meas tran ramped_n find v(dacn) at=6u
* the operating point's plot is op1, and a printed copy would keep 6 digits
let error_mv = 1000 * abs(ramped_p - ramped_n - op1.settled)
print error_mv
.endc
.end
