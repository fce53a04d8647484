ota_standby: V_CNTRL held on C_F in standby (review case 1)
* HOLD high with EN_AMP and EN_VI low, so VREF = VPRE = 0 V and IB carries no current.
VDD vdd 0 {vdd}
Vz z 0 0
Vh hold 0 {vdd}
Xota vdd 0 z z z z z z hold vc ota
* Under uic a cap_cmim is a 55 mOhm resistor into an internal node that starts at 0 V, so the start
* voltage is given to the internal nodes of C_F's two halves too (F12).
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
