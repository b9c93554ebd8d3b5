* amplifier_dc  Supply current of the amplifier alone, unity feedback at DC

* The inputs follow the differential output about a 0.5 V common mode, and an
* ideal common-mode loop drives cmc to hold the outputs at 0.9 V.
vdd     vdd   0  {vdd}
ven     en    0  {vdd}
vzero   zero  0  0
iamp    ibamp 0  20u
itrim   ibtrim 0 4u
esp     sp    0  value={0.5 + 0.5 * (v(outp) - v(outn))}
esn     sn    0  value={0.5 - 0.5 * (v(outp) - v(outn))}
ecmc    cmc   0  value={max(0, min(1.2, 0.7 + 20 * (0.9 - (v(outp) + v(outn)) / 2)))}
xdut    sp sn outp outn cmc ibamp ibtrim en zero zero zero zero zero zero zero vdd 0 amplifier
coutp   outp  0  1p
coutn   outn  0  1p

.control
set num_threads=1
op
let amp_current_ua = -i(vdd) * 1e6
let out_cm_v       = (v(outp) + v(outn)) / 2
let cmc_v          = v(cmc)
echo "amp_current_ua = $&amp_current_ua"
echo "out_cm_v = $&out_cm_v"
echo "cmc_v = $&cmc_v"
.endc
.end
