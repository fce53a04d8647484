gate_search: the first flop's sampling edge for EN's rise and fall, and its resolution near it
* IN replays 16 periods of the ring's RO (benches/gate_ring.sp) from the include that
* scripts/bench.py writes, so every run sees exactly the same clock. Both flops start low, as EN has
* been low for long. EN rises within half a period of IN's fall at tsample, the second of the run,
* and falls near the one at tsample_off, two periods later. The first flop has taken EN's rise there when q1 is high half a period later, and
* its fall when q1 is low.
* A coarse search over one period, then a bisection, finds each edge's time at which the outcome
* changes, where the flop resolves slowest. Runs at distances of 1e-11 to 1e-13 s before those
* times give q1's delay from IN's fall against the log of the distance.
.param tedge=0.1n tsample=10n tsample_off=40n tperiod=15n
.csparam tsample_v={tsample}
.csparam tsample_off_v={tsample_off}
.csparam tperiod_v={tperiod}
.csparam tedge_v={tedge}
.csparam vdd_v={vdd}
VDD vdd 0 {vdd}
* EN's edges are set from .control as a vector, because alterparam passes only six digits
Ven en 0 PWL(0 0 1n 0 2n {vdd} 3n {vdd} 4n 0)
Xbuf vdd 0 en in out outbuf
Cl out 0 100f
.ic v(xbuf.q1)=0 v(xbuf.q2)=0
.save v(in) v(xbuf.q1)
.control
set noaskquit
option method=trap
let vh = vdd_v/2
let t_s = tsample_v
let t_s2 = tsample_off_v
let per = tperiod_v
let t_stop = t_s2 + 0.6*per
let t_chk_on = t_s + per/2
let t_chk_off = t_s2 + per/2
let en = 0*vector(10)
let en[5] = vdd_v
let en[7] = vdd_v

* COARSE SEARCH
let n_coarse = 8
let rise_taken = vector(8)
let fall_taken = vector(8)
let p = 0
while p < n_coarse
  let t_on = t_s + per*(p/n_coarse - 0.5)
  let t_off = t_s2 + per*(p/n_coarse - 0.5)
  let en[2] = t_on - tedge_v/2
  let en[4] = t_on + tedge_v/2
  let en[6] = t_off - tedge_v/2
  let en[8] = t_off + tedge_v/2
  alter @ven[pwl] = en
  tran 0.1n $&t_stop 0 @tmax@
  meas tran q_on find v(xbuf.q1) at=$&t_chk_on
  meas tran q_off find v(xbuf.q1) at=$&t_chk_off
  let rise_taken[p] = q_on gt vh
  let fall_taken[p] = q_off lt vh
  destroy all
  let p = p + 1
end

* each edge must be taken at the start of the period and not at its end, with one change between
let rise_lo = -1
let fall_lo = -1
let changes = 0
let p = 0
while p < n_coarse - 1
  let changes = changes + (rise_taken[p] ne rise_taken[p+1]) + (fall_taken[p] ne fall_taken[p+1])
  if rise_taken[p] and not rise_taken[p+1]
    let rise_lo = p
  end
  if fall_taken[p] and not fall_taken[p+1]
    let fall_lo = p
  end
  let p = p + 1
end
if rise_lo lt 0 or fall_lo lt 0 or changes ne 2
  echo "gate_search error: no single sampling edge in the coarse search"
  quit 1
end

* BISECTION
* 22 halvings of an eighth of a period leave about 1 fs at 64 MHz, the time resolution of EN's
* breakpoints, far inside the nearest distance below
let r_lo = t_s + per*(rise_lo/n_coarse - 0.5)
let r_hi = r_lo + per/n_coarse
let f_lo = t_s2 + per*(fall_lo/n_coarse - 0.5)
let f_hi = f_lo + per/n_coarse
let it = 0
while it < 22
  let t_on = (r_lo + r_hi)/2
  let t_off = (f_lo + f_hi)/2
  let en[2] = t_on - tedge_v/2
  let en[4] = t_on + tedge_v/2
  let en[6] = t_off - tedge_v/2
  let en[8] = t_off + tedge_v/2
  alter @ven[pwl] = en
  tran 0.1n $&t_stop 0 @tmax@
  meas tran q_on find v(xbuf.q1) at=$&t_chk_on
  meas tran q_off find v(xbuf.q1) at=$&t_chk_off
  if q_on gt vh
    let r_lo = t_on
  else
    let r_hi = t_on
  end
  if q_off lt vh
    let f_lo = t_off
  else
    let f_hi = t_off
  end
  destroy all
  let it = it + 1
end
let edge_rise = (r_lo + r_hi)/2
let edge_fall = (f_lo + f_hi)/2
let edge_rise_ps = (edge_rise - t_s)*1e12
let edge_fall_ps = (edge_fall - t_s2)*1e12
let bracket_rise_s = r_hi - r_lo
let bracket_fall_s = f_hi - f_lo
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
echo "bracket_rise_s = $&bracket_rise_s"
echo "bracket_fall_s = $&bracket_fall_s"

* RESOLUTION
* EN on the taking side of each edge, at half-decade distances down to 1e-13 s, below which the
* solver's noise on the edge's position shows. A point whose edge the flop did not take prints -1.
let n_log = 5
let k = 0
while k < n_log
  let distance = 10^(-11 - k/2)
  let t_on = r_lo - distance
  let t_off = f_lo - distance
  let en[2] = t_on - tedge_v/2
  let en[4] = t_on + tedge_v/2
  let en[6] = t_off - tedge_v/2
  let en[8] = t_off + tedge_v/2
  alter @ven[pwl] = en
  tran 0.1n $&t_stop 0 @tmax@
  meas tran q_on find v(xbuf.q1) at=$&t_chk_on
  meas tran q_off find v(xbuf.q1) at=$&t_chk_off
  let delay_rise = -1
  let delay_fall = -1
  if q_on gt vh
    let t_from = t_s - per/4
    meas tran q_rise when v(xbuf.q1)=$&vh rise=1 td=$&t_from
    let delay_rise = q_rise - t_s
  end
  if q_off lt vh
    let t_from = t_s2 - per/4
    meas tran q_fall when v(xbuf.q1)=$&vh fall=1 td=$&t_from
    let delay_fall = q_fall - t_s2
  end
  echo "resolution $&distance $&delay_rise $&delay_fall"
  destroy all
  let k = k + 1
end
quit
.endc
.end
