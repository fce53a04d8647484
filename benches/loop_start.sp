Nowvane analog core started from EN rising: the start of the closed loop where its operating point stalls
* Used in place of benches/loop_op.sp when its operating point leaves the V-I converter stalled (F61).
* Each node's last value becomes an initial condition of benches/loop.sp.
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 50n 0 60n {vdd})
.include $ROOT/benches/loop_core.inc
Vcn vcntrl 0 @vc0@
.control
tran 20n @tstop@ 0 20n
meas tran sense_v find v(vsense) at=@tstop@
meas tran vref_v find v(vref) at=@tstop@
set wr_singlescale
set wr_vecnames
wrdata start.dat all
quit
.endc
.end
