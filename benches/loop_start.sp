Nowvane analog core started from EN rising: the start of the closed loop where its operating point stalls
* Run by scripts/loop_run.py in place of benches/loop_op.sp's operating point when that point leaves
* the V-I converter in its stalled state (SENSE far from VREF, failure note F61). The same circuit and
* net names as benches/loop_op.sp, with every block off until EN rises at 50 ns, as the product starts;
* each node's last value becomes an initial condition of the whole deck.
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 50n 0 60n {vdd})
Vlo lo 0 0
Vhi hi 0 {vdd}
Xvref vdd 0 en vref vref_div
Xvi vdd 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15 ifvc iota vi_conv
Xfvc vdd 0 ifvc vref vh lo hi hi lo lo hi hi lo cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core
Xota vdd 0 en iota vref vh vref lo lo vcntrl ota
Vcn vcntrl 0 @vc0@
.control
tran 20n @tstop@ 0 20n
meas tran sense_v find v(xvi.sense) at=@tstop@
meas tran vref_v find v(vref) at=@tstop@
set wr_singlescale
set wr_vecnames
wrdata start.dat all
quit
.endc
.end
