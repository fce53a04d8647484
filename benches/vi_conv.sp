* vi_conv bench: I_FVC, IOTA, supply current, tap offset and start-up from EN rising
.param rnc=8 rnf=0 rp=16 vout=0.5
VDDV vddv 0 {vdd}
VDDR vddr 0 {vdd}
VEN en 0 pwl(0 0 2u 0 2.02u {vdd})
XREF vddr 0 en vref vref_div
* one-hot code lines
VC0 rnc0 0 {vdd*(rnc==0)}
VC1 rnc1 0 {vdd*(rnc==1)}
VC2 rnc2 0 {vdd*(rnc==2)}
VC3 rnc3 0 {vdd*(rnc==3)}
VC4 rnc4 0 {vdd*(rnc==4)}
VC5 rnc5 0 {vdd*(rnc==5)}
VC6 rnc6 0 {vdd*(rnc==6)}
VC7 rnc7 0 {vdd*(rnc==7)}
VC8 rnc8 0 {vdd*(rnc==8)}
VC9 rnc9 0 {vdd*(rnc==9)}
VC10 rnc10 0 {vdd*(rnc==10)}
VC11 rnc11 0 {vdd*(rnc==11)}
VC12 rnc12 0 {vdd*(rnc==12)}
VC13 rnc13 0 {vdd*(rnc==13)}
VC14 rnc14 0 {vdd*(rnc==14)}
VC15 rnc15 0 {vdd*(rnc==15)}
VF0 rnf0 0 {vdd*(rnf==0)}
VF1 rnf1 0 {vdd*(rnf==1)}
VF2 rnf2 0 {vdd*(rnf==2)}
VF3 rnf3 0 {vdd*(rnf==3)}
VF4 rnf4 0 {vdd*(rnf==4)}
VF5 rnf5 0 {vdd*(rnf==5)}
VF6 rnf6 0 {vdd*(rnf==6)}
VF7 rnf7 0 {vdd*(rnf==7)}
VF8 rnf8 0 {vdd*(rnf==8)}
VF9 rnf9 0 {vdd*(rnf==9)}
VF10 rnf10 0 {vdd*(rnf==10)}
VF11 rnf11 0 {vdd*(rnf==11)}
VF12 rnf12 0 {vdd*(rnf==12)}
VF13 rnf13 0 {vdd*(rnf==13)}
VF14 rnf14 0 {vdd*(rnf==14)}
VF15 rnf15 0 {vdd*(rnf==15)}
* R_P fine trim, binary
VP0 rp0 0 {vdd*(floor(rp/1)-2*floor(rp/2))}
VP1 rp1 0 {vdd*(floor(rp/2)-2*floor(rp/4))}
VP2 rp2 0 {vdd*(floor(rp/4)-2*floor(rp/8))}
VP3 rp3 0 {vdd*(floor(rp/8)-2*floor(rp/16))}
VP4 rp4 0 {vdd*(floor(rp/16)-2*floor(rp/32))}
XVI vddv 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15 rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15 rp0 rp1 rp2 rp3 rp4 ifvc iota sense vi_conv
* IFVC into an ideal VCAP, IOTA into a diode like M_B1 (equal gm/I)
* gm_ota_us is that diode's gm, the gm that the bias sets for an OTA device carrying IOTA.
VOUT ifvc 0 {vout}
* SENSE into the OTA's reference-side input devices and its wire
XML1 sensel sense 0 0 sg13_lv_nmos w=3u l=10u ng=1
XMH1 vddv sense sensel 0 sg13_lv_nmos w=10u l=2u ng=1
Cws sense 0 10f
VIO iota iod 0
XMD iod iod 0 0 sg13_lv_nmos w=2u l=2u ng=1
.control
save all @n.xmd.nsg13_lv_nmos[gm]
tran 10n 40u 0 25n
* figures averaged over the last 5 us
* Trapezoidal integration leaves an undamped alternation in the current of IFVC's drain junction,
* held between two ideal sources. The average is the current that the FVC integrates.
meas tran ifin AVG i(VOUT) from=35u to=40u
meas tran iotaf AVG i(VIO) from=35u to=40u
meas tran ivddf AVG i(VDDV) from=35u to=40u
meas tran ivrf AVG i(VDDR) from=35u to=40u
let vtap = v(vref)-v(sense)
meas tran vtapf AVG vtap from=35u to=40u
meas tran vreff AVG v(vref) from=35u to=40u
let gmd = @n.xmd.nsg13_lv_nmos[gm]
meas tran gmf AVG gmd from=35u to=40u
* EN low (0.5..1.9 us): supply current and outputs of the off state
meas tran ivddo AVG i(VDDV) from=0.5u to=1.9u
meas tran ifvco AVG i(VOUT) from=0.5u to=1.9u
meas tran iotao AVG i(VIO) from=0.5u to=1.9u
let i_fvc_ua = ifin*1e6
let i_ota_ua = iotaf*1e6
let i_vdd_ua = -ivddf*1e6
let i_vref_ua = -ivrf*1e6
let v_tap_err_mv = vtapf*1e3
let vref_v = vreff
let gm_ota_us = gmf*1e6
let i_vdd_off_na = -ivddo*1e9
let i_fvc_off_na = ifvco*1e9
let i_ota_off_na = iotao*1e9
* start-up: the last time the two-point average of I_FVC is outside +-1% of its final value,
* counted from EN rising (2 us)
let ifv = i(VOUT)
let tt = time
let n = length(ifv)
let k = n - 1
let t_in = tt[k]
while k > 1
  let ia = (ifv[k] + ifv[k-1])/2
  if abs(ia/ifin - 1) > 0.01
    let t_in = tt[k]
    break
  end
  let k = k - 1
end
if t_in >= tt[n-1]
  echo "start-up check failed: I_FVC not settled within 1% at the end of the run"
end
* a converter that settles in its stalled state (SENSE far below VREF, I_FVC a few tenths of a uA)
* has not started, however steady its current (F49)
if abs(v_tap_err_mv) > 20
  echo "start-up check failed: SENSE ends $&v_tap_err_mv mV from VREF, the stalled state"
  let t_in = tt[n-1]
end
let t_start_us = (t_in - 2u)*1e6
echo "i_fvc_ua = $&i_fvc_ua"
echo "i_ota_ua = $&i_ota_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vref_ua = $&i_vref_ua"
echo "vref_v = $&vref_v"
echo "v_tap_err_mv = $&v_tap_err_mv"
echo "gm_ota_us = $&gm_ota_us"
echo "t_start_us = $&t_start_us"
echo "i_vdd_off_na = $&i_vdd_off_na"
echo "i_fvc_off_na = $&i_fvc_off_na"
echo "i_ota_off_na = $&i_ota_off_na"
quit
.endc
.end
