Nowvane analog core started from EN rising: the start of the closed loop's analog core
* Every node's last value becomes an initial condition of benches/loop.sp beside the clock path's from
* benches/loop_ring.sp. The run starts from power-on (uic) with EN low and raises EN at 50 ns, so it
* rests on no operating point (F90), and the V-I converter goes through its own start-up instead of
* resting in its stalled state (F61).
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 50n 0 60n {vdd})
.include $ROOT/benches/loop_core.inc
Vcn vcntrl 0 @vc0@
.control
* only the last 100 ns are kept, the state at tstop being all that is used
tran 20n @tstop@ @tsave@ 20n uic
meas tran sense_v find v(vsense) at=@tstop@
meas tran vref_v find v(vref) at=@tstop@
set wr_singlescale
set wr_vecnames
wrdata start.dat all
quit
.endc
.end
