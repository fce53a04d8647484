ota_gm: G_m, DC gain, supply current, input offset and C_F of the FLL's integrating OTA on the V-I converter's IOTA
* The OTA takes its bias from vi_conv's beta multiplier and its reference from vi_conv's SENSE, as in
* spice/nowvane.spice, so G_m carries the bias chain's spread over process, passives and temperature.
* The operating point with EN high can rest in the V-I converter's stalled state (F36), so
* scripts/blocks.py includes the state of benches/ota_start.sp: a nodeset on every node, and an
* initial condition on the divider's and the converter's nodes for the C_F run.
.include $ROOT/benches/ota_bias.inc
Ven  en   0 {vdd}
Vh   vhs  0 {vdd/2}
* drive step of the C_F run, zero in the DC sweeps
Vstp vh   vhs DC 0 PWL(0 0 24u 0 24.05u 10m)
* PRESET until 5 us and HOLD until 10 us in the C_F run, low in the DC sweeps
* HOLD rises 10 ns into the run, because a PWL that starts high on HOLD made gmin stepping fail
* in the EN-low operating point (source stepping still converged).
Vprs prs  0 DC 0 PWL(0 {vdd} 5u {vdd} 5.05u 0)
Vhld hld  0 DC 0 PWL(0 0 10n {vdd} 10u {vdd} 10.05u 0)
* VCNTRL held through Rc, its current is the OTA's output (positive into VCNTRL)
* Rc is raised to 1e18 for the C_F run, which leaves VCNTRL on the cell's own C_F.
Vc   vc   0 0.6
Rc   vc   vcntrl 1
* VPRE is VREF, as in the top level
Xota vdda 0 en ib sense vh vref prs hld vcntrl ota
.control
set noaskquit
option gmin=1e-15
* Where Newton fails, source stepping alone: gmin stepping on the V-I converter failed and took a
* minute a point at ff -40 C before source stepping converged.
option gminsteps=0
op
* A V-I converter resting in its stalled state (SENSE far below VREF) gives no IOTA, so the run
* stops there without figures (F36, F49).
let vi_err0 = v(sense) - v(vref)
if abs(vi_err0) > 20m
  echo "Error: SENSE is $&vi_err0 V from VREF at the operating point, the V-I converter's stalled state"
  quit
end
let vr0 = v(sense)
set vr = "$&vr0"
let vp0 = v(vref)
set vp = "$&vp0"
let vd0 = v(vdd)
set vd = "$&vd0"
let lo0 = vr0 - 0.04
let hi0 = vr0 + 0.04
set lo = "$&lo0"
set hi = "$&hi0"
let ivdd = -i(vdda)*1e6
set i_vdd_ua = "$&ivdd"
let x = i(viota)*1e6
set iota_ua = "$&x"
let x = vi_err0*1e3
set vi_os_mv = "$&x"
* G_m and offset at VCNTRL = 0.6 V, VH swept across balance against SENSE
dc vh $lo $hi 0.5m
let iout = i(vc)
let g = -deriv(iout)
meas dc vh0 when iout=0
meas dc gms find g when iout=0
let x = gms*1e6
set gm_us = "$&x"
let x = (vh0 - $vr)*1e3
set vos_mv = "$&x"
let x = vh0 - 0.005
set vdrive_a = "$&x"
let x = vh0 + 0.005
set vdrive_b = "$&x"
echo "gm_us = $gm_us"
echo "iota_ua = $iota_ua"
echo "vos_mv = $vos_mv"
echo "vi_os_mv = $vi_os_mv"
* With full = 0 the run gives G_m alone, for the temperatures other than the point's own.
if @full@ = 0
  quit
end
* DC gain gm/gout over the output range, VH at VH0 -+ 1 mV
* 0 dB means no gain left, where the pair has left saturation.
let vtop0 = $vd - 0.04
set vtop = "$&vtop0"
let vha0 = vh0 - 0.001
let vhb0 = vh0 + 0.001
set vha = "$&vha0"
set vhb = "$&vhb0"
* From 0.28 V: below it every point needed source stepping at ff -40 C, at seconds a point.
dc vc 0.28 $vtop 0.01 vh $vha $vhb 0.002
let iall = i(vc)
let vall = v(vc)
let n = length(iall)/2
let i1 = iall[0,n-1]
let i2 = iall[n,2*n-1]
let vcx = vall[1,n-2]
let gmx = (i1[1,n-2] - i2[1,n-2])/0.002
let goutx = (i1[0,n-3] - i1[2,n-1])/0.02
let av = gmx/goutx
let avp = av*(av gt 1) + (av le 1)
let gdb = 20*log10(avp)
let k3 = floor((0.3 - 0.28)/0.01 + 0.5) - 1
let k6 = floor((0.6 - 0.28)/0.01 + 0.5) - 1
let k9 = floor((0.9 - 0.28)/0.01 + 0.5) - 1
let x = gdb[k3]
set gain_db_0p3 = "$&x"
let x = gdb[k6]
set gain_db_0p6 = "$&x"
let x = gdb[k9]
set gain_db_0p9 = "$&x"
let ok = gdb ge 40
let x = vecmin(vcx*ok + 9*(1 - ok))
set vout_min_v = "$&x"
let x = vecmax(vcx*ok)
set vout_max_v = "$&x"
alter vc = 0.6
* EN low
alter ven = 0
op
let x = -i(vdda)*1e9
set i_off_na = "$&x"
alter ven = $vd
* C_F RUN
* The same instance integrates VH0 - 5 mV, then VH0 + 5 mV, from 24 us. Its offset and leakage are
* common to both slopes and drop out of their difference, which is G_m*10 mV/C_F.
alter rc = 1e18
alter vh = $vdrive_a
option method=trap
tran 20n 34u 0 50n
meas tran vpa find v(vcntrl) at=4.9u
meas tran vpb find v(vcntrl) at=5.5u
meas tran vpc find v(vcntrl) at=9.9u
meas tran vpd find v(vcntrl) at=14u
meas tran vpe find v(vcntrl) at=24u
meas tran vpf find v(vcntrl) at=24.5u
meas tran vpg find v(vcntrl) at=34u
let x = (vpa - $vp)*1e3
set preset_err_mv = "$&x"
let x = (vpc - vpb)*1e3
set hold_droop_mv = "$&x"
let x = (vpb - vpa)*1e3
set preset_release_mv = "$&x"
let x = (vpd - vpc - (vpe - vpd)*4.1/10)*1e3
set hold_release_mv = "$&x"
let dslope = (vpe - vpd)/10u - (vpg - vpf)/9.5u
set dslope = "$&dslope"
let x = dslope/0.01*1e-6
set gm_over_cf_per_us = "$&x"

* G_m*10 mV of the same drives, with VCNTRL held at the ramps' mean
let vmid0 = (vpd + vpe + vpf + vpg)/4
set vmid = "$&vmid0"
alter rc = 1
alter vc = $vmid
op
let x = i(vc)
set i_drive_a = "$&x"
alter vh = $vdrive_b
op
let x = ($i_drive_a - i(vc))/$dslope*1e12
set c_f_pf = "$&x"
alter vc = 0.6
alter vh = $vr

echo "gain_db = $gain_db_0p6"
echo "gain_db_0p3 = $gain_db_0p3"
echo "gain_db_0p6 = $gain_db_0p6"
echo "gain_db_0p9 = $gain_db_0p9"
echo "vout_min_v = $vout_min_v"
echo "vout_max_v = $vout_max_v"
echo "i_vdd_ua = $i_vdd_ua"
echo "i_off_na = $i_off_na"
echo "preset_err_mv = $preset_err_mv"
echo "preset_release_mv = $preset_release_mv"
echo "hold_droop_mv = $hold_droop_mv"
echo "hold_release_mv = $hold_release_mv"
echo "gm_over_cf_per_us = $gm_over_cf_per_us"
echo "c_f_pf = $c_f_pf"
quit
.endc
.end
