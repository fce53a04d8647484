ring_tune: ring oscillator tuning point (frequency, duty, supply current at one VCNTRL and band)
* vc, b0 and b1 have no defaults. Below ~19 MHz the 20 cycles after 0.7 us do not fit in the run, so
* its measures fail there.
VDD vdd 0 {vdd}
VVC vc 0 {vc}
VEN en 0 PWL(0 0 5n 0 5.1n {vdd})
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}
XR vdd 0 en vc b0 b1 ro ring
* div16, outbuf and route
CL ro 0 20f
.control
option method=trap
tran 0.2n 1.8u 0 0.2n
let vh = v(vdd)[0]/2
meas tran t1 when v(ro)=$&vh rise=1 td=0.7u
meas tran t21 when v(ro)=$&vh rise=21 td=0.7u
meas tran tf1 when v(ro)=$&vh fall=1 td=$&t1
meas tran t20 when v(ro)=$&vh rise=20 td=0.7u
meas tran tf20 when v(ro)=$&vh fall=1 td=$&t20
let per = (t21-t1)/20
let f = 1/per/1e6
let duty = 100*((tf1-t1)+(tf20-t20))/2/per
meas tran iavg avg i(VDD) from=$&t1 to=$&t21
let iua = -iavg*1e6
let p = iua*v(vdd)[0]
meas tran vr avg v(xr.vring) from=$&t1 to=$&t21
echo "f_mhz = $&f"
echo "duty_pct = $&duty"
echo "i_ua = $&iua"
echo "power_uw = $&p"
echo "vring_v = $&vr"
quit
.endc
.end
