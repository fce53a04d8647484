outbuf_stop_start: the ring and the output buffer from power-on to t0, where each run of benches/outbuf_stop.sp takes up
* EN_RING rises at 5 ns and EN_OUT a reference cycle later, as in benches/outbuf_stop.sp from t0 = 0,
* and nothing else moves before any run's EN_OUT falls (500 ns at the earliest). Every node's value at
* t0 becomes an initial condition of those runs (scripts/bench.py, F112). t0 leaves 40 ns and a
* period before the earliest fall for the reference pulse that outbuf_stop.sp measures.
.param tref=50n t0=430n
.csparam t0_v={t0}
Ven en_ring 0 PWL(0 0 5n 0 5.1n {vdd})
Veo en_out 0 PWL(0 0 {5n+tref} 0 {5.1n+tref} {vdd})
.ic v(vdd)={vdd}
.include $ROOT/benches/outbuf_stop.inc
.control
option method=trap
let t_end = t0_v
tran 0.05n $&t_end 0 0.05n uic
let t_last = time[length(time) - 1]
echo "t_last_s = $&t_last"
set wr_singlescale
set wr_vecnames
wrdata stop_state.dat all
quit
.endc
.end
