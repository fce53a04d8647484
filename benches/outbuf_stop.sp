outbuf_stop: CLK_OUT's last pulse when EN_RING falls at any phase of the clock, and its first after a restart
* Ring and output buffer share EN_RING at the top level (spice/nowvane.spice). EN_RING rises at 5 ns,
* falls at toff, stays low for 100 ns and rises again. How to run (from /work/main), one fall time a call:
*   python3 scripts/spice_run.py benches/outbuf_stop.sp --corner tt --dir RUNFOLDER -D toff=507.8125n
*   (toff = 500n + k*15.625n/16, k = 0..15, spreads the fall over one 64 MHz period; a -D tstop is
*   accepted and ignored: the run always ends 170 ns after toff)
* Figures (OUT into 100 fF, widths at VDD/2, in ns):
*   high_ns       a normal high pulse of OUT (the first one starting after toff - 40 ns)
*   last_high_ns  width of the last high pulse of OUT after EN falls (must be >= 95% of high_ns)
*   first_high_ns width of the first high pulse of OUT after EN rises again (>= 95% of high_ns)
*   last_pct, first_pct  the two as a percentage of high_ns
*   ro_stopped_v  RO 30 ns after EN falls (the ring must stop with RO low)
*   vring_stop_v  the ring's supply just before EN rises again (held near its running value)
*   ioff_na       VDD current of ring + outbuf with EN low, mean over the 20 ns before EN rises
* The ring and its latches have no usable operating point with EN low (several states), so the run
* starts from power-on (uic) with VDD given, EN low until 5 ns (the ring's defined stopped state).
.param toff=507.8125n
.csparam toff_v={toff}
VDD vdd 0 {vdd}
Ven en 0 PWL(0 0 5n 0 5.1n {vdd} {toff} {vdd} {toff+0.1n} 0 {toff+100n} 0 {toff+100.1n} {vdd})
Vvc vc 0 0.632
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Xring vdd 0 en vc b0 b1 ro ring
Xbuf vdd 0 en ro out outbuf
Cl out 0 100f
.ic v(vdd)={vdd}
.control
option method=trap
let t_off = toff_v
let t_on = toff_v + 100n
let t_end = toff_v + 170n
tran 0.05n $&t_end 0 0.05n uic
let vh = v(vdd)[0]/2
* a normal pulse, well before the stop
let t_ref = t_off - 40n
meas tran tr0 when v(out)=$&vh rise=1 td=$&t_ref
meas tran tf0 when v(out)=$&vh fall=1 td=$&tr0
* the last pulse before the restart: OUT masked to zero from 60 ns after the fall on
let t_mask = t_off + 60n
let outm = v(out) * (time lt t_mask)
meas tran tlr when outm=$&vh rise=last
meas tran tlf when outm=$&vh fall=last
* the first pulse after the restart
meas tran tfr when v(out)=$&vh rise=1 td=$&t_on
meas tran tff when v(out)=$&vh fall=1 td=$&tfr
let t_ro = t_off + 30n
meas tran ros find v(ro) at=$&t_ro
let t_vr = t_on - 1n
meas tran vrs find v(xring.vring) at=$&t_vr
let t_i0 = t_on - 20n
meas tran ioff avg i(VDD) from=$&t_i0 to=$&t_on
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
