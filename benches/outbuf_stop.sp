outbuf_stop: CLK_OUT's last pulse when EN_OUT falls at any phase of the clock, and its first when EN_OUT rises again
* The enables move as the logic moves them around a standby, with the reference cycle shortened to
* tref. EN_OUT's rise also moves with toff - 500 ns, so a sweep of toff over one period moves both
* edges over the clock's phases.
* With EN low the ring and its latches have several operating points, so a run from t0 = 0 starts
* from power-on (uic) with EN_RING low until 5 ns. With t0 > 0 the run takes up at t0 the state that
* benches/outbuf_stop_start.sp wrote there, every node given as an initial condition, so the
* operating point is that state; time runs from 0 at t0 and every edge is moved by t0 (F112).
.param toff=507.8125n tref=50n t0=0
.param tring_off={toff+tref} tring_on={toff+tref+100n} tout_on={toff+2*tref+100n+(toff-500n)}
.csparam toff_v={toff-t0}
.csparam tring_off_v={tring_off-t0}
.csparam tring_on_v={tring_on-t0}
.csparam tout_on_v={tout_on-t0}
.csparam t0_v={t0}
.if (t0 == 0)
Ven en_ring 0 PWL(0 0 5n 0 5.1n {vdd} {tring_off} {vdd} {tring_off+0.1n} 0 {tring_on} 0 {tring_on+0.1n} {vdd})
Veo en_out 0 PWL(0 0 {5n+tref} 0 {5.1n+tref} {vdd} {toff} {vdd} {toff+0.1n} 0 {tout_on} 0 {tout_on+0.1n} {vdd})
.ic v(vdd)={vdd}
.else
Ven en_ring 0 PWL(0 {vdd} {tring_off-t0} {vdd} {tring_off-t0+0.1n} 0 {tring_on-t0} 0 {tring_on-t0+0.1n} {vdd})
Veo en_out 0 PWL(0 {vdd} {toff-t0} {vdd} {toff-t0+0.1n} 0 {tout_on-t0} 0 {tout_on-t0+0.1n} {vdd})
.endif
.include $ROOT/benches/outbuf_stop.inc
.control
option method=trap
let t_off = toff_v
let t_ring_off = tring_off_v
let t_ring_on = tring_on_v
let t_out_on = tout_on_v
* the first pulse comes 1.5 to 2.5 periods after EN_OUT rises, through outbuf's synchroniser
let t_end = t_out_on + 80n
if t0_v = 0
  tran 0.05n $&t_end 0 0.05n uic
else
  tran 0.05n $&t_end 0 0.05n
end
let vh = v(vdd)[0]/2
* a normal pulse, well before the stop
let t_ref = t_off - 40n
meas tran tr0 when v(out)=$&vh rise=1 td=$&t_ref
meas tran tf0 when v(out)=$&vh fall=1 td=$&tr0
* the last pulse before EN_OUT rises again: OUT masked to zero from then on
let t_mask = t_out_on
let outm = v(out) * (time lt t_mask)
meas tran tlr when outm=$&vh rise=last
meas tran tlf when outm=$&vh fall=last
* the first pulse after EN_OUT rises
meas tran tfr when v(out)=$&vh rise=1 td=$&t_out_on
meas tran tff when v(out)=$&vh fall=1 td=$&tfr
let t_ro = t_ring_off + 30n
meas tran ros find v(ro) at=$&t_ro
let t_vr = t_ring_on - 1n
meas tran vrs find v(xring.vring) at=$&t_vr
let t_i0 = t_ring_on - 20n
meas tran ioff avg i(VDD) from=$&t_i0 to=$&t_ring_on
let high_ns = (tf0 - tr0)*1e9
let last_ns = (tlf - tlr)*1e9
let first_ns = (tff - tfr)*1e9
let last_pct = 100*last_ns/high_ns
let first_pct = 100*first_ns/high_ns
let ina = -ioff*1e9
echo "high_ns = $&high_ns"
echo "last_high_ns = $&last_ns"
echo "first_high_ns = $&first_ns"
echo "last_pct = $&last_pct"
echo "first_pct = $&first_pct"
echo "ro_stopped_v = $&ros"
echo "vring_stop_v = $&vrs"
echo "ioff_na = $&ina"
quit
.endc
.end
