Nowvane analog core started from EN rising: the start of the closed loop where its operating point stalls
* Run by scripts/loop_run.py in place of benches/loop_op.sp's operating point when that point leaves
* the V-I converter in its stalled state (SENSE far from VREF, failure note F61). The same circuit
* (benches/loop_core.inc), with every block off until EN rises at 50 ns, as the product starts; each
* node's last value becomes an initial condition of the whole deck.
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 50n 0 60n {vdd})
.include $ROOT/benches/loop_core.inc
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
