ring_tune: ring oscillator tuning point (frequency, duty, supply current at one VCNTRL and band)
* How to run (from /work/main), one point a call; vc in volts, band = 2*b1 + b0 (0 fastest .. 3 slowest):
*   python3 scripts/spice_run.py benches/ring_tune.sp --corner tt --dir RUNFOLDER -D vc=0.6 -D b0=1 -D b1=0
*   (--corner ss|ff, --temp -40|125, --vdd to move the supply). A tuning curve is a loop over vc, e.g.
*   for v in 0.3 0.45 0.6 0.75 0.9; do python3 scripts/spice_run.py benches/ring_tune.sp --corner tt \
*       --dir RUNFOLDER/b1_$v -D vc=$v -D b0=1 -D b1=0; done
* vc, b0 and b1 have no default: give all three. EN rises at 5 ns (the ring starts from its EN-low state).
* Figures: f_mhz (RO, mean over 20 cycles after 0.7 us of settling), duty_pct (RO high time / period at
* VDD/2, mean of the first and last cycle), i_ua and power_uw (mean VDD current of ring + level restore over
* the same 20 cycles, and times VDD), vring_v (mean ring supply). RO carries 20 fF (div16 + outbuf + route).
* Below ~19 MHz the 20 cycles do not fit and the run fails (the measure fails): that is off the curve.
VDD vdd 0 {vdd}
VVC vc 0 {vc}
VEN en 0 PWL(0 0 5n 0 5.1n {vdd})
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}
XR vdd 0 en vc b0 b1 ro ring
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
