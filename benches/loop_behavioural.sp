Nowvane behavioural closed loop: every block an ideal model with the ports of architecture section 3
* ideal blocks: lock at 16/(R_REF*C_S) = 64 MHz whatever V_REF, ring 2% fast at VPRE
.param nfvc=16 rref=124.6k cs=2.0064p cl=1p ch=0.25p
.param gm=3u cf=7p
* ring: F = f0 + kvco*(VCNTRL - 0.6), kvco < 0 because the ring slows as VCNTRL rises
.param f0=65.28e6 kvco=-190e6

* vref_div
.subckt vref_div_beh VDD VSS EN VREF
BV VREF VSS v = v(EN,VSS) > 0.6 ? v(VDD,VSS)/2 : 0
.ends

* vi_conv, without IOTA (G_m is a parameter)
.subckt vi_conv_beh VDD VSS EN VREF IFVC
BI VDD IFVC i = v(EN,VSS) > 0.6 ? v(VREF,VSS)/{rref} : 0
.ends

* ring: ideal VCO, its phase on PH at 1 V a cycle
.subckt ring_beh VDD VSS EN VCNTRL RO PH
Gph VSS PH cur = v(EN,VSS) > 0.6 ? {f0} + {kvco}*(v(VCNTRL,VSS) - 0.6) : 0
Cph PH VSS 1
BRO RO VSS v = (v(PH,VSS) - floor(v(PH,VSS))) < 0.5 ? v(VDD,VSS) : 0
.ends

* div16 and fvc_phases: CNT counts ring cycles mod 16
* PH2 in counts 0 and 1, PH1 in 2 to 15, PHS in 15, with 1 ns (0.064 cycle) of non-overlap on each
* side of PH2.
.subckt phases_beh VDD VSS PH PH1 PH2 PHS
Bcnt CNT VSS v = v(PH,VSS) - 16*floor(v(PH,VSS)/16)
BP2 PH2 VSS v = (v(CNT,VSS) > 0.064) && (v(CNT,VSS) < 1.936) ? v(VDD,VSS) : 0
BP1 PH1 VSS v = (v(CNT,VSS) > 2) && (v(CNT,VSS) < 15.936) ? v(VDD,VSS) : 0
BPS PHS VSS v = (v(CNT,VSS) > 15) && (v(CNT,VSS) < 15.936) ? v(VDD,VSS) : 0
.ends

* fvc_core with ideal switches, PHS sampling the top plate of C_S
.model swi sw vt=0.6 vh=0.05 ron=200 roff=1e12
.subckt fvc_core_beh VDD VSS IIN VH PH1 PH2 PHS
CL IIN VSS {cl}
S1 IIN CT PH1 VSS swi
S2 CT VSS PH2 VSS swi
CS CT VSS {cs}
S3 CT VH PHS VSS swi
CH VH VSS {ch}
.ends

* ota, C_F returned to VDD
.subckt ota_beh VDD VSS VREF VH VCNTRL
G1 VSS VCNTRL cur = {gm}*(v(VREF,VSS) - v(VH,VSS))
CF VCNTRL VDD {cf}
.ends

VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 1n {vdd})
Xvref vdd 0 en vref vref_div_beh
Xvi vdd 0 en vref vcap vi_conv_beh
Xring vdd 0 en vcntrl ro ph ring_beh
Xph vdd 0 ph ph1 ph2 phs phases_beh
Xfvc vdd 0 vcap vh ph1 ph2 phs fvc_core_beh
Xota vdd 0 vref vh vcntrl ota_beh
* start as the sequencer leaves it: V_CNTRL preset to VPRE = VREF, VH and VCAP precharged to VREF
.ic v(vdd)={vdd} v(vcntrl)=0.6 v(vh)=0.6 v(vcap)=0.6 v(ph)=0 v(xfvc.ct)=0

.control
tran 0.2n 60u 0 0.2n uic
* frequency = slope of the phase over the last 8 us (32 FVC cycles)
meas tran p1 find v(ph) at=50u
meas tran p2 find v(ph) at=58u
let f = (p2 - p1)/8e-6
let fmhz = f/1e6
meas tran vc find v(vcntrl) at=58u
* settling to 0.5%: the last fall of the frequency through 64.32 MHz
let finst = deriv(v(ph))
meas tran tset when finst=64.32e6 fall=last
echo "freq_mhz = $&fmhz"
echo "vcntrl_v = $&vc"
let tsus = tset*1e6
echo "settle_us = $&tsus"
quit
.endc
.end
