fvc_phases bench: phase widths, non-overlaps, PHS-to-PH1 skew, PRE release and power
* EN rises at ten, in count 5 by default (0.7109u gives count 13, 0.7266u count 14, 0.7422u count 15
* and 0.7578u count 0).
.param fring=64e6 rip=100p ten=0.586u
.param tring={1/fring} tedge=30p
.csparam tr_c={tring}
.csparam ten_c={ten}
.csparam vdd_c={vdd}
.csparam rip_c={rip}

VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 {ten} 0 {ten+100p} {vdd})
* ideal ripple up-count at fring, rip a step
VD2  d2  0 PULSE(0 {vdd} {tring+rip}     {tedge} {tedge} {tring-tedge}   {2*tring})
VD4  d4  0 PULSE(0 {vdd} {2*tring+2*rip} {tedge} {tedge} {2*tring-tedge} {4*tring})
VD8  d8  0 PULSE(0 {vdd} {4*tring+3*rip} {tedge} {tedge} {4*tring-tedge} {8*tring})
VD16 d16 0 PULSE(0 {vdd} {8*tring+4*rip} {tedge} {tedge} {8*tring-tedge} {16*tring})

XPH vdd 0 en d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
* fvc_core's gates and drawn wiring on each phase, from the largest edge charge on its extraction at
* tt, ss and ff, plus 6 fF for a 30 um route from fvc_phases
CL1 ph1 0 10f      $ 3.6 fF, the PH1 switch's NMOS
CL2 ph1b 0 10f     $ 3.9 fF, the PH1 switch's PMOS
CL3 ph2 0 10.5f    $ 4.5 fF, the C_S reset switch
CL4 ph2b 0 6.5f    $ wiring only, no gate in fvc_core
CL5 phs 0 6.5f     $ wiring only, the sample gate takes PHSB alone
CL6 phsb 0 31f     $ 24.8 fF, the sample gate's delay stage and NAND
CL7 pre 0 17.5f    $ 11.1 fF, the IIN steering, dump and precharge switches
CL8 preb 0 9.5f    $ 3.2 fF, the IIN steering NMOS

.control
set noaskquit
option method=trap
let tr = $&tr_c
let ten = $&ten_c
let vh = $&vdd_c/2
let tstop = ten + 5*16*tr
let tmax = tr/50
tran 10p $&tstop 0 $&tmax

* while EN is low: PH1 and PHS off, PH2 and PRE on
let tpre = ten - 2n
meas tran en_lo_ph1_max max v(ph1) from=20n to=$&tpre
meas tran en_lo_phs_max max v(phs) from=20n to=$&tpre
meas tran en_lo_ph2_min min v(ph2) from=20n to=$&tpre
meas tran en_lo_pre_min min v(pre) from=20n to=$&tpre

* release of PRE after EN, and the first PH1: PH1, PHS stay low and PH2 high until then
meas tran t_pre_rel when v(pre)=$&vh fall=1 td=$&ten
meas tran t_ph1_first when v(ph1)=$&vh rise=1 td=$&ten
meas tran wait_ph1_max max v(ph1) from=$&ten to=$&t_pre_rel
meas tran wait_phs_max max v(phs) from=$&ten to=$&t_pre_rel
meas tran wait_ph2_min min v(ph2) from=$&ten to=$&t_pre_rel
let pre_to_ph1_ns = (t_ph1_first - t_pre_rel)*1e9
* the count PRE falls in: D2 rises at n*tring + rip
let pre_count = floor((t_pre_rel - $&rip_c)/tr + 1e-3) - 16*floor((t_pre_rel - $&rip_c)/tr/16 + 1e-3/16)

* one steady FVC period, two periods after EN
let tm = ten + 2*16*tr
meas tran t_ph2r when v(ph2)=$&vh rise=1 td=$&tm
meas tran t_ph2f when v(ph2)=$&vh fall=1 td=$&t_ph2r
meas tran t_ph1r when v(ph1)=$&vh rise=1 td=$&t_ph2f
meas tran t_ph1f when v(ph1)=$&vh fall=1 td=$&t_ph1r
meas tran t_ph2r2 when v(ph2)=$&vh rise=1 td=$&t_ph1f
meas tran t_ph1r2 when v(ph1)=$&vh rise=1 td=$&t_ph1f
meas tran t_phsr when v(phs)=$&vh rise=1 td=$&t_ph1r
meas tran t_phsf when v(phs)=$&vh fall=1 td=$&t_phsr
* the ripple race: D2B must rise (closing the PMOS clocks of X and REL) before K7N falls
* in count 14, D4 rising a ripple step after D2 fell
meas tran t_k7f when v(xph.k7n)=$&vh fall=1 td=$&tm
let t_k7f0 = t_k7f - 5n
meas tran t_d2br when v(xph.d2b)=$&vh rise=1 td=$&t_k7f0
* complements: PH1B against PH1, PHSB against PHS
meas tran t_ph1bf when v(ph1b)=$&vh fall=1 td=$&t_ph2f
meas tran t_phsbr when v(phsb)=$&vh rise=1 td=$&t_phsr
* glitch checks inside the period: PH1 stays high, PH2 and PHS stay low where they must
let a1 = t_ph1r + 1n
let b1 = t_ph1f - 1n
let b2 = t_phsr - 1n
meas tran ph1_hi_min min v(ph1) from=$&a1 to=$&b1
meas tran ph2_lo_max max v(ph2) from=$&a1 to=$&b1
meas tran phs_lo_max max v(phs) from=$&a1 to=$&b2
meas tran pre_run_max max v(pre) from=$&tm to=$&tstop
* supply power over two whole FVC periods
let tp2 = tm + 2*16*tr
meas tran ivdd avg i(VDD) from=$&tm to=$&tp2

let ph2_w_ns = (t_ph2f - t_ph2r)*1e9
let ph1_w_ns = (t_ph1f - t_ph1r)*1e9
let nov_ph1f_ph2r_ns = (t_ph2r2 - t_ph1f)*1e9
let nov_ph2f_ph1r_ns = (t_ph1r - t_ph2f)*1e9
let phs_w_ns = (t_phsf - t_phsr)*1e9
let phs_skew_ns = (t_ph1f - t_phsf)*1e9
let ph1b_skew_ns = (t_ph1bf - t_ph1r)*1e9
let phsb_skew_ns = (t_phsbr - t_phsf)*1e9
let p_uw = -ivdd*$&vdd_c*1e6
let fvc_period_ns = 16*tr*1e9
* VCAP charges on C_L alone from PH1's fall to the next PH1, and after PRE's release until the
* first PH1: the two spans must agree
let ph1_gap_ns = (t_ph1r2 - t_ph1f)*1e9
let pre_gap_err_ns = pre_to_ph1_ns - ph1_gap_ns
let race_ps = (t_k7f - t_d2br)*1e12
echo "fvc_period_ns = $&fvc_period_ns"
echo "ph2_w_ns = $&ph2_w_ns"
echo "ph1_w_ns = $&ph1_w_ns"
echo "nov_ph1f_ph2r_ns = $&nov_ph1f_ph2r_ns"
echo "nov_ph2f_ph1r_ns = $&nov_ph2f_ph1r_ns"
echo "phs_w_ns = $&phs_w_ns"
echo "phs_skew_ns = $&phs_skew_ns"
echo "ph1b_skew_ns = $&ph1b_skew_ns"
echo "phsb_skew_ns = $&phsb_skew_ns"
echo "race_ps = $&race_ps"
echo "pre_count = $&pre_count"
echo "pre_to_ph1_ns = $&pre_to_ph1_ns"
echo "ph1_gap_ns = $&ph1_gap_ns"
echo "pre_gap_err_ns = $&pre_gap_err_ns"
echo "wait_ph1_max_v = $&wait_ph1_max"
echo "wait_phs_max_v = $&wait_phs_max"
echo "wait_ph2_min_v = $&wait_ph2_min"
echo "en_lo_ph1_max_v = $&en_lo_ph1_max"
echo "en_lo_phs_max_v = $&en_lo_phs_max"
echo "en_lo_ph2_min_v = $&en_lo_ph2_min"
echo "en_lo_pre_min_v = $&en_lo_pre_min"
echo "ph1_hi_min_v = $&ph1_hi_min"
echo "ph2_lo_max_v = $&ph2_lo_max"
echo "phs_lo_max_v = $&phs_lo_max"
echo "pre_run_max_v = $&pre_run_max"
echo "p_uw = $&p_uw"
quit
.endc
.end
