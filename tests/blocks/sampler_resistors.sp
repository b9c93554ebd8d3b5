sampler block testbench: feedback network values and ratio mismatch
*-----------------------------------------------------------------------------
* sampler_resistors.sp  Feedback network values and ratio mismatch
*-----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/sampler.spice
.param supply = 1.8
.temp 27

*-----------------------------------------------------------------------------
* Bias
*-----------------------------------------------------------------------------

vdd    vdd   0    {supply}
vvcm   vcm   0    0.9
vin    in    0    0.85
vsum   sum   0    0.75
vinp   inp   in   0
vinn   inn   in   0
voutp  outp  in   0
voutn  outn  in   0

xdut   inp inn sum sum sum sum outp outn vcm 0 vdd dp dn cp cn vdd 0  sampler

.control
set num_threads=1
let samples = 20
let rho = vector(samples)
let index = 0
dowhile index < samples
  let seed = 101 + index
  setseed $&seed
  mc_source
  op
  let rinp = 0.1/(-i(vinp))
  let rinn = 0.1/(-i(vinn))
  let rfp  = 0.1/(-i(voutp))
  let rfn  = 0.1/(-i(voutn))
  let rho[index] = rfp/(rinp + 253) - rfn/(rinn + 253)
  let index = index + 1
end
let rho_sigma_pct = 100*sqrt(mean(rho*rho) - mean(rho)^2)
let offset_sigma_uv = 1e6*0.5*0.05*rho_sigma_pct/100
echo "rf_ohm               = $&rfp"
echo "rin_ohm              = $&rinp"
echo "ratio_sigma_pct      = $&rho_sigma_pct"
echo "cm_offset_sigma_uv   = $&offset_sigma_uv"
.endc

.end
