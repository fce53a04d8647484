fvc_restart: PRE and the first PH1 when the ring stops and restarts in any count
* EN_RING falls at toff and rises 100 ns later, and the divider keeps the count the ring stopped in.
* A sweep of toff over 16 ring periods stops the ring in every count. At 0.632 V in band 1 the period
* is 15.7 ns at tt, 21.6 ns at ss and 9.8 ns at ff.
.param toff=500n
.csparam toff_v={toff}
.csparam vdd_c={vdd}
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 5n 0 5.1n {vdd} {toff} {vdd} {toff+0.1n} 0 {toff+100n} 0 {toff+100.1n} {vdd})
Vvc vc 0 0.632
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Xring vdd 0 en vc b0 b1 ro ring
Xdiv vdd 0 ro d2 d4 d8 d16 div16
Xph vdd 0 en d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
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
.ic v(vdd)={vdd}
.control
option method=trap
let t_off = toff_v
let t_on = toff_v + 100n
* PRE's release can come a whole FVC period after the restart (345 ns at ss), and the first PH1 and
* the gap after it follow, so the window is 1 us.
let t_end = t_on + 1u
let vh = $&vdd_c/2
tran 0.1n $&t_end 0 0.1n uic

let t_held = t_on - 1n
meas tran d2s find v(d2) at=$&t_held
meas tran d4s find v(d4) at=$&t_held
meas tran d8s find v(d8) at=$&t_held
meas tran d16s find v(d16) at=$&t_held
let stop_count = (d2s gt vh) + 2*(d4s gt vh) + 4*(d8s gt vh) + 8*(d16s gt vh)

meas tran t_pre_set when v(pre)=$&vh rise=1 td=$&t_off
meas tran t_rel when v(pre)=$&vh fall=1 td=$&t_on
let t_rel1 = t_rel + 1n
meas tran d2r find v(d2) at=$&t_rel1
meas tran d4r find v(d4) at=$&t_rel1
meas tran d8r find v(d8) at=$&t_rel1
meas tran d16r find v(d16) at=$&t_rel1
let rel_count = (d2r gt vh) + 2*(d4r gt vh) + 4*(d8r gt vh) + 8*(d16r gt vh)

meas tran t_ph1_first when v(ph1)=$&vh rise=1 td=$&t_rel
meas tran t_ph1f when v(ph1)=$&vh fall=1 td=$&t_ph1_first
meas tran t_ph1r2 when v(ph1)=$&vh rise=1 td=$&t_ph1f
let t_w0 = t_off + 20n
meas tran wait_ph1_max max v(ph1) from=$&t_w0 to=$&t_rel
meas tran wait_phs_max max v(phs) from=$&t_w0 to=$&t_rel
meas tran wait_ph2_min min v(ph2) from=$&t_w0 to=$&t_rel

let rel_after_on_ns = (t_rel - t_on)*1e9
let pre_to_ph1_ns = (t_ph1_first - t_rel)*1e9
let ph1_gap_ns = (t_ph1r2 - t_ph1f)*1e9
let stop_pre_ns = (t_pre_set - t_off)*1e9
echo "stop_count = $&stop_count"
echo "rel_count = $&rel_count"
echo "rel_after_on_ns = $&rel_after_on_ns"
echo "pre_to_ph1_ns = $&pre_to_ph1_ns"
echo "ph1_gap_ns = $&ph1_gap_ns"
echo "wait_ph1_max_v = $&wait_ph1_max"
echo "wait_phs_max_v = $&wait_phs_max"
echo "wait_ph2_min_v = $&wait_ph2_min"
echo "stop_pre_ns = $&stop_pre_ns"
quit
.endc
.end
