Nowvane closed loop: the whole transistor deck at one corner and temperature, started near lock
* scripts/loop_run.py adds the code sources and an initial condition on every node, the analog core's
* from benches/loop_start.sp and the clock path's from benches/loop_ring.sp. The operating point is
* then that state and takes no gmin or source stepping, which the script checks in the log (F90).
VDD vdd 0 {vdd}
Ven_vi en_vi 0 {vdd}
Ven_amp en_amp 0 {vdd}
Vpreset preset 0 0
Vhold hold 0 0
Ven_ring en_ring 0 {vdd}
Ven_out en_out 0 {vdd}
Xdut vdd 0 en_vi en_amp preset hold en_ring en_out band0 band1
+ rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 rp0 rp1 rp2 rp3 rp4 clk_out clk_div nowvane

* LOAD
Cload clk_out 0 100f
Cdiv clk_div 0 10f

* The ring runs from t = 0 in the state of benches/loop_ring.sp. Stopped, it leaves the deck no
* operating point (F12), and started from rest it kicks V_CNTRL by about -70 mV (F42).
.ic v(xdut.vcntrl)=@vc0@
.control
set wr_singlescale
set wr_vecnames
* chgtol 100 times tighter than the default, which let the divider drop counts at ff 125 C (F33, F40)
* No rshunt. The start from the core's state alone needed 1 or 10 pA a volt (F41, F58, F62).
* xmu 0.45 damps the trapezoidal rule a little towards backward Euler (0.5 is the undamped rule).
* Undamped, the closed loop stopped on a timestep too small at a clock edge at one to two points of
* each CI run after the synchronised output buffer came in (F103, F104). A run that still stops is
* run again at 0.40 (F116).
option chgtol=1e-16 xmu=@xmu@
stop when time > @t_step@ when v(xdut.ph2) > @vhalf@
tran @tstep@ @tstop@ 0 @tstep@
let t_at_step = time[length(time) - 1]
echo "t_step_s = $&t_at_step"
* C_S step at the first PH2 after t_step
alter vcs0 dc=@cs0_after@
alter vcs1 dc=@cs1_after@
alter vcs2 dc=@cs2_after@
alter vcs3 dc=@cs3_after@
alter vcs4 dc=@cs4_after@
alter vcs5 dc=@cs5_after@
alter vcs6 dc=@cs6_after@
delete all
resume
wrdata loop.dat v(clk_out) i(vdd) v(xdut.vcntrl) v(clk_div) v(xdut.vh) v(xdut.vref)
rusage all
quit
.endc
.end
