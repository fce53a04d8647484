fvc_core bench: held voltage, R2 sample offset, R3 VREF shift, VCAP range and balance frequency
* The loop runs open from EN's rise at ten, and V_e settles as a^n with a ~ 1/3. V_H is linear in the
* period, so two runs, at fring and fring*fratio, give the balance frequency by interpolation.
.param fring=64e6 iin=4.8u code=64 fratio=0.95
.param fsim={fring}
.param rip=100p ten=0.6u nper=12 tedge=30p
.param tring={1/fsim}
.param cb0={floor(code/1)-2*floor(code/2)}
.param cb1={floor(code/2)-2*floor(code/4)}
.param cb2={floor(code/4)-2*floor(code/8)}
.param cb3={floor(code/8)-2*floor(code/16)}
.param cb4={floor(code/16)-2*floor(code/32)}
.param cb5={floor(code/32)-2*floor(code/64)}
.param cb6={floor(code/64)-2*floor(code/128)}
.csparam f1_c={fring}
.csparam f2_c={fring*fratio}
.csparam iin_c={iin}
.csparam ten_c={ten}
.csparam nper_c={nper}
.csparam vdd_c={vdd}
.csparam code_c={code}

VDD vdd 0 {vdd}
II vdd iin DC {iin}
VR0 vr0 0 0.6
* the divider's source impedance
RREF vr0 vref 50k
VEN en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
* ideal ripple up-count at the ring frequency
VD2  d2  0 PULSE(0 {vdd} {tring+rip}     {tedge} {tedge} {tring-tedge}   {2*tring})
VD4  d4  0 PULSE(0 {vdd} {2*tring+2*rip} {tedge} {tedge} {2*tring-tedge} {4*tring})
VD8  d8  0 PULSE(0 {vdd} {4*tring+3*rip} {tedge} {tedge} {4*tring-tedge} {8*tring})
VD16 d16 0 PULSE(0 {vdd} {8*tring+4*rip} {tedge} {tedge} {8*tring-tedge} {16*tring})
VC0 cs0 0 {vdd*cb0}
VC1 cs1 0 {vdd*cb1}
VC2 cs2 0 {vdd*cb2}
VC3 cs3 0 {vdd*cb3}
VC4 cs4 0 {vdd*cb4}
VC5 cs5 0 {vdd*cb5}
VC6 cs6 0 {vdd*cb6}

XPH vdd 0 en d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
XFVC vdd 0 iin vref vh ph1 ph1b ph2 ph2b phs phsb pre preb cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core

.control
set noaskquit
option method=trap
let vhalf = $&vdd_c/2
let ten = $&ten_c
let i_src = $&iin_c
let f1 = $&f1_c
let f2 = $&f2_c
let code = $&code_c

* RUN 1 AT FRING
let tr = 1/f1
let tstop = ten + ($&nper_c + 0.5)*16*tr
let tmax = tr/50
tran 10p $&tstop 0 $&tmax
* PRE high (EN low): VREF and the dump node
let a0 = 0.1u
let b0 = ten - 20n
meas tran vref_pre_hi avg v(vref) from=$&a0 to=$&b0
meas tran iin_pre avg v(iin) from=$&a0 to=$&b0
* the last whole period: from a PH2 rise to the next, then the end of the PH1 inside it
let tm = ten + ($&nper_c - 1.5)*16*tr
meas tran t_p2a when v(ph2)=$&vhalf rise=1 td=$&tm
meas tran t_p2b when v(ph2)=$&vhalf rise=1 td=$&t_p2a
meas tran t_p1f when v(ph1)=$&vhalf fall=1 td=$&t_p2a
let t_ve = t_p1f + 1n
let t_vh = t_p1f + 6n
meas tran ve1 find v(xfvc.ct) at=$&t_ve
meas tran vh1 find v(vh) at=$&t_vh
meas tran vref_pre_lo avg v(vref) from=$&t_p2a to=$&t_p2b
meas tran vcap_min min v(xfvc.vcap) from=$&t_p2a to=$&t_p2b
meas tran vcap_max max v(xfvc.vcap) from=$&t_p2a to=$&t_p2b
meas tran iin_run_max max v(iin) from=$&t_p2a to=$&t_p2b
* settling check: the held V_H one period earlier
let t_vh0 = t_vh - 16*tr
meas tran vh0 find v(vh) at=$&t_vh0
* keep run 1's figures as variables: a new tran starts a new plot
let t1 = 16*tr
set s_t1 = "$&t1"
set s_vh1 = "$&vh1"
set s_ve1 = "$&ve1"
set s_vh0 = "$&vh0"
set s_vrhi = "$&vref_pre_hi"
set s_vrlo = "$&vref_pre_lo"
set s_vcmin = "$&vcap_min"
set s_vcmax = "$&vcap_max"
set s_iinpre = "$&iin_pre"
set s_iinmax = "$&iin_run_max"

* RUN 2 AT FRING*FRATIO
alterparam fsim = $&f2
reset
let tr = 1/f2
let tstop = ten + ($&nper_c + 0.5)*16*tr
let tmax = tr/50
tran 10p $&tstop 0 $&tmax
let tm = ten + ($&nper_c - 1.5)*16*tr
meas tran t_q2a when v(ph2)=$&vhalf rise=1 td=$&tm
meas tran t_q1f when v(ph1)=$&vhalf fall=1 td=$&t_q2a
let t_ve2 = t_q1f + 1n
let t_vh2 = t_q1f + 6n
meas tran ve2 find v(xfvc.ct) at=$&t_ve2
meas tran vh2 find v(vh) at=$&t_vh2
let t2 = 16*tr

* FIGURES
let t1 = $s_t1
let vh_1 = $s_vh1
let ve_1 = $s_ve1
let vh_v = vh_1
let ve_v = ve_1
let r2_vh_minus_ct_mv = (vh_1 - ve_1)*1000
let vref_pre_hi_v = $s_vrhi
let vref_pre_lo_v = $s_vrlo
let r3_vref_shift_mv = (vref_pre_hi_v - vref_pre_lo_v)*1000
let vcap_min_v = $s_vcmin
let vcap_max_v = $s_vcmax
let cs_pf_eff = i_src*t1/ve_1*1e12
let vh_settle_uv = (vh_1 - $s_vh0)*1e6
* V_H linear in T: the period where V_H = V_REF (the VREF node, measured)
let tbal = t1 + (vref_pre_lo_v - vh_1)*(t2 - t1)/(vh2 - vh_1)
let fbal_mhz = 16/tbal/1e6
let f1_mhz = f1/1e6
let f2_mhz = f2/1e6
let iin_pre_v = $s_iinpre
let iin_run_max_v = $s_iinmax
echo "code = $&code"
echo "f1_mhz = $&f1_mhz"
echo "vh_v = $&vh_v"
echo "ve_v = $&ve_v"
echo "r2_vh_minus_ct_mv = $&r2_vh_minus_ct_mv"
echo "vref_pre_hi_v = $&vref_pre_hi_v"
echo "vref_pre_lo_v = $&vref_pre_lo_v"
echo "r3_vref_shift_mv = $&r3_vref_shift_mv"
echo "vcap_min_v = $&vcap_min_v"
echo "vcap_max_v = $&vcap_max_v"
echo "iin_pre_v = $&iin_pre_v"
echo "iin_run_max_v = $&iin_run_max_v"
echo "cs_pf_eff = $&cs_pf_eff"
echo "vh_settle_uv = $&vh_settle_uv"
echo "f2_mhz = $&f2_mhz"
echo "vh2_v = $&vh2"
echo "fbal_mhz = $&fbal_mhz"
quit
.endc
.end
