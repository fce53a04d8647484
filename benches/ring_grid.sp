ring_grid: tuning of one band at six V_CNTRL levels in one transient
* V_CNTRL steps through v1 to v6, low to high, and the first level also holds the start from EN.
* scripts/blocks.py reads the frequencies and the ring's lag after each step from ring.dat. One band
* a run, because four rings in one transient cost four times the time points.
VDD vdd 0 {vdd}
VEN en 0 PWL(0 0 5n 0 5.1n {vdd})
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}
VVC vc 0 PWL(0 {v1} {tfirst} {v1} {tfirst+1n} {v2} {tfirst+tstair} {v2} {tfirst+tstair+1n} {v3}
+ {tfirst+2*tstair} {v3} {tfirst+2*tstair+1n} {v4} {tfirst+3*tstair} {v4} {tfirst+3*tstair+1n} {v5}
+ {tfirst+4*tstair} {v5} {tfirst+4*tstair+1n} {v6})
XR vdd 0 en vc b0 b1 ro ring
* div16, outbuf and route
CL ro 0 20f
.control
option method=trap
tran 0.25n @tstop@ 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(ro) v(vc)
let tot = @tstop@
echo "grid_tstop_s = $&tot"
quit
.endc
.end
