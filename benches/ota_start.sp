ota_start: the OTA's bias chain started from EN rising, the state that benches/ota_gm.sp starts from
* The run starts from power-on (uic) with EN low and raises EN at 50 ns, so the V-I converter goes
* through its own start-up instead of resting in its stalled state (F36, F61). scripts/blocks.py
* takes every node's last value.
.include $ROOT/benches/ota_bias.inc
Ven  en   0 PWL(0 0 50n 0 60n {vdd})
Vh   vh   0 {vdd/2}
Vlo  lo   0 0
Vc   vc   0 0.6
Rc   vc   vcntrl 1
Xota vdda 0 en ib sense vh vref lo lo vcntrl ota
.control
* only the last 100 ns are kept, the state at tstop being all that is used
tran 20n @tstop@ @tsave@ 20n uic
meas tran sense_v find v(sense) at=@tstop@
meas tran vref_v find v(vref) at=@tstop@
meas tran iota_a find i(viota) at=@tstop@
set wr_singlescale
set wr_vecnames
wrdata ota_start.dat all
quit
.endc
.end
