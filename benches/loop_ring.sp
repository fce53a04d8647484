Nowvane clock path running at V_CNTRL's start voltage: the start of the closed loop's clock path
* Ring, divider, phases and output buffer as in spice/nowvane.spice. Every node's last value becomes
* an initial condition of benches/loop.sp beside the analog core's from benches/loop_start.sp.
* The run starts from power-on (uic) because, stopped, the ring and the divider's dynamic nodes
* leave an operating point no solution (F12, F90).
VDD vdd 0 {vdd}
Ven_ring en_ring 0 {vdd}
Ven_out en_out 0 {vdd}
Vcn vcntrl 0 @vc0@

* fvc_phases' EN is held low, so PRE keeps the phases where benches/loop_start.sp holds fvc_core
* (PRE high, PH2 high, PH1 and PHS low). In the closed loop EN is high from t = 0 and PRE is
* released at the first count 15, as after EN_RING rises.
Ven_ph en_ph 0 0
Xph vdd 0 en_ph d2 d4 d8 clk_div ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
Xring vdd 0 en_ring vcntrl band0 band1 ro ring
Xdiv vdd 0 ro d2 d4 d8 clk_div div16
Xbuf vdd 0 en_out ro clk_out outbuf

* LOADS AND WIRING
* as benches/loop.sp and spice/nowvane.spice
Cload clk_out 0 100f
Cdiv clk_div 0 10f
Cw_ro ro 0 8f
Cw_d d2 0 4f
Cw_d4 d4 0 4f
Cw_d8 d8 0 4f
Cw_d16 clk_div 0 8f

* one stage in conflict, as the closed loop started before (F41)
.ic v(xring.n1)=0.6 v(xring.n2)=0 v(xring.n3)=0.6 v(xring.n4)=0 v(xring.n5)=0.6
.control
* the closed loop's charge tolerance, with which the divider keeps its counts (F33)
option chgtol=1e-16
tran 100n @tstop@ 0 @tstep@ uic
set wr_singlescale
set wr_vecnames

* DIVIDE RATIO
wrdata ring_edges.dat v(ro) v(clk_div)

* STATE AT TSTOP
* linearize leaves the 100 ns grid, whose last point is tstop
linearize
meas tran vring_v find v(xring.vring) at=@tstop@
wrdata ring.dat all
quit
.endc
.end
