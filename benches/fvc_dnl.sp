fvc_dnl bench: C_S trim steps of fvc_core from the charge drawn from IIN, R2 sample offset, R3 VREF shift
* The code steps through 0 1 2 3 4 7 8 15 16 31 32 63 64 after EN rises. C_S is the charge drawn
* from IIN over a code's last period divided by ct's voltage when PH2 starts to reset it.
* The fvc_core sign-off knows only fvc_core, so the deck includes fvc_phases itself.
.include $ROOT/spice/fvc_phases.spice

.param fring=64e6 iref=4.4u
.param tring={1/fring} tfvc={16/fring} ten=0.5u
.param rip=100p tedge=50p

VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
VR0 vr0 0 {vdd/2}
* the divider's source impedance
RREF vr0 vref 50k

* IIN: mirror sized as vi_conv's output device, then the ammeter
IREF nmir 0 {iref}
XMR nmir nmir vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XMO isrc nmir vdd vdd sg13_lv_pmos w=16u l=2u ng=2
VMEAS isrc iin 0

* divider outputs: ripple up-count through a div16 stage's 2 kOhm
VD2  d2s  0 PULSE(0 {vdd} {tring+rip}     {tedge} {tedge} {tring-tedge}   {2*tring})
VD4  d4s  0 PULSE(0 {vdd} {2*tring+2*rip} {tedge} {tedge} {2*tring-tedge} {4*tring})
VD8  d8s  0 PULSE(0 {vdd} {4*tring+3*rip} {tedge} {tedge} {4*tring-tedge} {8*tring})
VD16 d16s 0 PULSE(0 {vdd} {8*tring+4*rip} {tedge} {tedge} {8*tring-tedge} {16*tring})
RD2 d2s d2 2k
RD4 d4s d4 2k
RD8 d8s d8 2k
RD16 d16s d16 2k

* code n starts at s<n>, with 5 FVC periods after a one-LSB step and up to 8 after a larger one
* (the error shrinks about threefold each period)
.param s0={ten+2*tfvc}
.param s1={s0+10*tfvc}
.param s2={s1+5*tfvc}
.param s3={s2+5*tfvc}
.param s4={s3+5*tfvc}
.param s5={s4+5*tfvc}
.param s6={s5+7*tfvc}
.param s7={s6+5*tfvc}
.param s8={s7+7*tfvc}
.param s9={s8+5*tfvc}
.param s10={s9+8*tfvc}
.param s11={s10+5*tfvc}
.param s12={s11+8*tfvc}
.param s13={s12+5*tfvc}

VC0 cs0 0 PWL(0 0 {s1} 0 {s1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0 {s3} 0 {s3+tedge} {vdd} {s4} {vdd} {s4+tedge} 0 {s5} 0 {s5+tedge} {vdd} {s6} {vdd} {s6+tedge} 0 {s7} 0 {s7+tedge} {vdd} {s8} {vdd} {s8+tedge} 0 {s9} 0 {s9+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC1 cs1 0 PWL(0 0 {s2} 0 {s2+tedge} {vdd} {s4} {vdd} {s4+tedge} 0 {s5} 0 {s5+tedge} {vdd} {s6} {vdd} {s6+tedge} 0 {s7} 0 {s7+tedge} {vdd} {s8} {vdd} {s8+tedge} 0 {s9} 0 {s9+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC2 cs2 0 PWL(0 0 {s4} 0 {s4+tedge} {vdd} {s6} {vdd} {s6+tedge} 0 {s7} 0 {s7+tedge} {vdd} {s8} {vdd} {s8+tedge} 0 {s9} 0 {s9+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC3 cs3 0 PWL(0 0 {s6} 0 {s6+tedge} {vdd} {s8} {vdd} {s8+tedge} 0 {s9} 0 {s9+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC4 cs4 0 PWL(0 0 {s8} 0 {s8+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC5 cs5 0 PWL(0 0 {s10} 0 {s10+tedge} {vdd} {s12} {vdd} {s12+tedge} 0)
VC6 cs6 0 PWL(0 0 {s12} 0 {s12+tedge} {vdd})

XPH vdd 0 en d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
XFVC vdd 0 iin vref vh ph1 ph1b ph2 ph2b phs phsb pre preb cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core

* A step is 0.5 to 0.8% of C_S, and the default chgtol scattered the steps by 0.2 LSB (F53).
.option reltol=1e-4 chgtol=1e-15
.csparam s0_c={s0}
.csparam s13_c={s13}
.csparam tfvc_c={tfvc}
.csparam ten_c={ten}
.csparam vdd_c={vdd}

.control
set noaskquit
option method=trap
let tfvc = $&tfvc_c
let supply = $&vdd_c
let tstop = $&s13_c
let tmax = tfvc/16/50
tran 10p $&tstop 0 $&tmax

* R3: VREF with PRE high (before EN) and low (the last code's last period)
let a0 = 0.1u
let b0 = $&ten_c - 20n
meas tran vref_pre_hi avg v(vref) from=$&a0 to=$&b0

* C_S of each code from its last whole period: PH2 rise to PH2 rise
let vlow = supply/4
let vhalf = supply/2
* FVC periods of each code, as in the PWL sources above
let holds = vector(13)
let holds[0] = 10
let holds[1] = 5
let holds[2] = 5
let holds[3] = 5
let holds[4] = 5
let holds[5] = 7
let holds[6] = 5
let holds[7] = 7
let holds[8] = 5
let holds[9] = 8
let holds[10] = 5
let holds[11] = 8
let holds[12] = 5
let codes = vector(13)
let cs_ff = vector(13)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 3
let codes[4] = 4
let codes[5] = 7
let codes[6] = 8
let codes[7] = 15
let codes[8] = 16
let codes[9] = 31
let codes[10] = 32
let codes[11] = 63
let codes[12] = 64
let n = 0
let code_end = $&s0_c
while n < 13
  let code_end = code_end + holds[n]*tfvc
  let tlast = code_end - 1.5*tfvc
  meas tran tp2a when v(ph2)=$&vlow rise=1 td=$&tlast
  let tnext = tp2a + 1n
  meas tran tp2b when v(ph2)=$&vlow rise=1 td=$&tnext
  meas tran qperiod integ i(vmeas) from=$&tp2a to=$&tp2b
  meas tran vtop find v(xfvc.ct) at=$&tp2b
  let cs_ff[n] = qperiod/vtop*1e15
  let code = codes[n]
  let cs_now = cs_ff[n]
  echo "cs_code$&code = $&cs_now"
  let n = n + 1
end

* R2 and R3 in the last period (code 64)
meas tran tp1f when v(ph1)=$&vhalf fall=1 td=$&tp2a
let t_ve = tp1f + 1n
let t_vh = tp1f + 6n
meas tran ve_last find v(xfvc.ct) at=$&t_ve
meas tran vh_last find v(vh) at=$&t_vh
meas tran vref_pre_lo avg v(vref) from=$&tp2a to=$&tp2b
let r2_vh_minus_ct_mv = (vh_last - ve_last)*1000
let r3_vref_shift_mv = (vref_pre_hi - vref_pre_lo)*1000

* steps at codes 0-1, 1-2, 3-4, 7-8, 15-16, 31-32 and 63-64 against their mean
let steps = vector(7)
let steps[0] = cs_ff[1] - cs_ff[0]
let steps[1] = cs_ff[2] - cs_ff[1]
let steps[2] = cs_ff[4] - cs_ff[3]
let steps[3] = cs_ff[6] - cs_ff[5]
let steps[4] = cs_ff[8] - cs_ff[7]
let steps[5] = cs_ff[10] - cs_ff[9]
let steps[6] = cs_ff[12] - cs_ff[11]
let step_mean_ff = mean(steps)
let dnl = steps/step_mean_ff - 1
let cs_dnl_lsb = vecmax(abs(dnl))
let k = 0
while k < 7
  let dnl_now = dnl[k]
  echo "dnl_step$&k = $&dnl_now"
  let k = k + 1
end
echo "step_mean_ff = $&step_mean_ff"
echo "r2_vh_minus_ct_mv = $&r2_vh_minus_ct_mv"
echo "r3_vref_shift_mv = $&r3_vref_shift_mv"
* a step that is not positive is no trim: report no figure, so the row fails
if vecmin(steps) > 0
  echo "cs_dnl_lsb = $&cs_dnl_lsb"
else
  echo "a C_S step is not positive: no cs_dnl_lsb"
end
rusage time
quit
.endc
.end
