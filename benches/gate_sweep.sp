gate_sweep: CLK_OUT's pulses as EN_OUT's rise and fall step across the first flop's sampling edges
* IN replays 16 periods of the ring's RO and EN follows the edges that scripts/bench.py writes, both
* from its include. EN is high at first, so the bench reads every replayed cycle's whole pulse, and
* then rises and falls once every four periods, each edge moved by one step of the sweep from the
* sampling edge that benches/gate_search.sp found at an IN fall of the same phase.
VDD vdd 0 {vdd}
Xbuf vdd 0 en in out outbuf
Cl out 0 100f
.save v(in) v(en) v(out) v(xbuf.q1)
.control
option method=trap
tran 0.1n @tstop@ 0 @tmax@
set wr_singlescale
set wr_vecnames
wrdata gate_sweep_@case@.dat v(in) v(en) v(xbuf.q1) v(out)
quit
.endc
.end
