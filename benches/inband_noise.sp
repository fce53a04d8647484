inband_noise: noise of the OTA and the V-I converter at lock as a fractional frequency
* The V-I converter and the OTA on its IOTA and SENSE, biased as the balance bench has them at the
* lock codes, with V_CNTRL held at the lock voltage.
* The operating point starts from the nodesets of benches/ota_start.sp at the same codes, because
* the converter can otherwise rest in its stalled state (F36).
.include $ROOT/benches/ota_bias.inc
Ven   en   0 {vdd}
Vzero zero 0 0
Vh    vh   0 {vdd/2} ac 1
Vcn   vcntrl 0 {vc}
Xota vdda 0 en ib sense vh vref zero zero vcntrl ota

* FRACTIONAL FREQUENCY
* At lock F = N*I_FVC/(C_S*V_H) with V_H = V(SENSE) + v_n, v_n being the OTA's input noise, so
* dF/F = dI_FVC/I_FVC - (dV(SENSE) + v_n)/V(SENSE). While V_H is quiet the OTA's output current
* over G_m, its gain from SENSE (minus its gain from V_H), is dV(SENSE) + v_n. So y, ki*I_FVC through
* the FVC's path less kg*I_OTA, is dF/F referred to V_H once the control section has set
* ki = 1/I_FVC and kg = 1/(G_m*V(SENSE)). Noise of V_REF and of the converter's amplifier moves I_FVC
* and SENSE together and cancels in y where the FVC's response is near one.
Vki ki 0 0
Vkg kg 0 0
By  y  0 V=v(fvc)-v(kg)*i(vcn)

* FVC PATH
* I_FVC reaches V_H as the charge of one FVC period, tfvc, shared with C_L (the fitted pole, share)
* and held for the next period. The delays are matched lossless lines, so that the phase against SENSE,
* which the OTA sees at once, is exact where the two cancel. The helper resistors are noiseless.
Bx   x    0 V=v(ki)*i(vifvc)
Tx   x    0 xd   0 z0=1 td={tfvc}
Rxd  xd   0 1 noisy=0
* the period's average, (1 - exp(-s tfvc))/(s tfvc)
Gav  0    av x xd {1/tfvc}
Cav  av   0 1
Rav  av   0 1e9 noisy=0
* the sharing: v(sh) is (1 - share) v(av) plus share times v(sh) a period earlier
Esh  sh   mid  av  0 {1-share}
Eshd mid  0    shd 0 {share}
Tsh  sh   0 shd  0 z0=1 td={tfvc}
Rshd shd  0 1 noisy=0
* the hold's half period
Thd  sh   0 fvc  0 z0=1 td={tfvc/2}
Rfvc fvc  0 1 noisy=0

.control
set noaskquit
option gmin=1e-15
option gminsteps=0
op
let stall = abs(v(sense) - v(vref))
if stall > 20m
  echo "Error: SENSE is $&stall V from VREF at the operating point, the V-I converter's stalled state"
  quit
end
let i0 = i(vifvc)
let v0 = v(sense)
set i0 = "$&i0"
set v0 = "$&v0"

* OTA BALANCE
* V_H where the OTA's output current is zero at the lock voltage, the balance bench's state
let lo0 = v0 - 0.04
let hi0 = v0 + 0.04
set lo = "$&lo0"
set hi = "$&hi0"
dc vh $lo $hi 0.25m
let iout = i(vcn)
meas dc vh_bal when iout=0
set vh_bal = "$&vh_bal"
alter vh dc = $vh_bal

* G_M AND INPUT CAPACITANCE
* the OTA's transconductance from V_H at 1 kHz, its capacitance on V_H from the admittance at 1 MHz
ac dec 1 1k 1meg
let gh = real(i(vcn)[0])
let cin = abs(imag(i(vh)[3]))/(2*pi*1e6)
let gm_us = abs(gh)*1e6
let c_in_pf = cin*1e12
set gm_us = "$&gm_us"
set c_in_pf = "$&c_in_pf"
let ki0 = 1/$i0
let kg0 = -1/(gh*$v0)
set ki0 = "$&ki0"
set kg0 = "$&kg0"
alter vki dc = $ki0
alter vkg dc = $kg0

* NOISE
set filetype=ascii
noise v(y) vh dec 10 1k 10g 1
setplot noise1
let points = length(frequency)
set points = "$&points"
write inband_noise.raw
let i_fvc_ua = $i0*1e6
let vh_off_mv = ($vh_bal - $v0)*1e3
echo "i_fvc_ua = $&i_fvc_ua"
echo "sense_v = $v0"
echo "gm_us = $gm_us"
echo "c_in_pf = $c_in_pf"
echo "vh_off_mv = $&vh_off_mv"
echo "noise_points = $points"
quit
.endc
.end
