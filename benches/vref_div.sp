* vref_div bench: VREF and supply current with EN high and low
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XD vdd 0 en vref vref_div
* VREF drives gates only
CL vref 0 50f
.control
op
let vr_hi = v(vref)
let ratio = v(vref)/v(vdd)
let i_hi = -i(VDD)*1e6
echo "vref_v = $&vr_hi"
echo "vref_ratio = $&ratio"
echo "i_vdd_ua = $&i_hi"
alter VEN dc=0
op
let vr_lo = v(vref)*1e3
let i_lo = -i(VDD)*1e9
echo "vref_off_mv = $&vr_lo"
echo "i_off_na = $&i_lo"
quit
.endc
.end
