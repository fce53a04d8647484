ota_standby: V_CNTRL held on C_F in standby (issue-4 case 1)
* Standby as the sequencer leaves it (architecture section 6): HOLD high, then EN_AMP and EN_VI low, so
* VREF = VPRE = 0 V (vref_div off) and IB carries no current. V_CNTRL starts at the lock voltage
* @vc0@ V; the deck prints its drift over 2 ms, in mV/ms (negative: towards VSS).
VDD vdd 0 {vdd}
Vz z 0 0
Vh hold 0 {vdd}
Xota vdd 0 z z z z z z hold vc ota
* uic: a cap_cmim is a 55 mOhm resistor into an internal node that starts at 0 V, so the start
* voltage is given on the internal nodes of C_F's two halves as well as on V_CNTRL
.ic v(vdd)={vdd} v(vc)=@vc0@ v(xota.xcf1.1)=@vc0@ v(xota.xcf2.1)=@vc0@
.control
tran 10u 2m 0 20u uic
meas tran v1 find v(vc) at=0.1m
meas tran v2 find v(vc) at=2m
let drift = (v2 - v1)/1.9*1e3
echo "standby_drift_mv_per_ms = $&drift"
meas tran v3 find v(vc) at=1m
echo "v_0p1ms = $&v1"
echo "v_1ms = $&v3"
echo "v_2ms = $&v2"
quit
.endc
.end
