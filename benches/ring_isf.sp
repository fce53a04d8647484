ring_isf: the ring at lock with a train of small charge kicks into one node
VDD vdd 0 {vdd}
VVC vc 0 {vc}
VEN en 0 PWL(0 0 5n 0 5.1n {vdd})
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}
XR vdd 0 en vc b0 b1 ro ring
CL ro 0 20f

* KICKS
* A trapezoid of charge qkick every tper, a whole number of ring cycles plus a share of one, so that
* the kicks walk through the cycle. Every run carries all six sources, so that the reference run
* (every k at 0) steps through the same breakpoints as a kicked one.
IK1 0 xr.n1 PULSE(0 {k1*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})
IK2 0 xr.n2 PULSE(0 {k2*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})
IK3 0 xr.n3 PULSE(0 {k3*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})
IK4 0 xr.n4 PULSE(0 {k4*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})
IK5 0 xr.n5 PULSE(0 {k5*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})
IKR 0 xr.vring PULSE(0 {kr*qkick/tkick} {tfirst} {tkick/2} {tkick/2} {tkick/2} {tper})

.control
option method=trap
tran @tmax@ @tstop@ 0 @tmax@
set wr_singlescale
set wr_vecnames
wrdata isf.dat v(ro) v(xr.n1) v(xr.n2) v(xr.n3) v(xr.n4) v(xr.n5) v(xr.vring)
let tot = @tstop@
echo "isf_tstop_s = $&tot"
quit
.endc
.end
