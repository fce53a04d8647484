outbuf_restart: CLK_OUT's first pulse when EN_OUT rises a settled interval after EN_RING, at 16 phases of the ring
* The enables move as they do around a standby. EN_OUT falls at toff, EN_RING tref later, and after
* tdown EN_RING rises again. EN_OUT follows it by twake, which stands for the product's reference cycle
* (30.5 us). The ring's period is back within 0.3% of its steady value 120 ns after this deck's
* 100 ns stop, and 230 ns after a 60 us stop at ss 125 C, in which VRING leaks from 0.56 to 0.12 V.
* twake is 500 ns, twice the longer.
* Each run moves toff and EN_OUT's rise by shift, k/16 of the ring period at k = 0..15, so that both
* edges meet the running ring at 16 phases. Each V_CNTRL gets its own period from its k = 0 run.
* With EN low the ring and its latches have several operating points, so each run starts from
* power-on (uic) with EN_RING low until 5 ns.
.param vcntrl=0.3 shift=0
.param tref=50n toff0=500n tdown=100n twake=500n
.param toff={toff0+shift} tring_off={toff+tref} tring_on={tring_off+tdown} tout_on={tring_on+twake+shift}
.csparam toff0_v={toff0}
.csparam tref_v={tref}
.csparam tdown_v={tdown}
.csparam twake_v={twake}
VDD vdd 0 {vdd}
Ven en_ring 0 PWL(0 0 5n 0 5.1n {vdd} {tring_off} {vdd} {tring_off+0.1n} 0 {tring_on} 0 {tring_on+0.1n} {vdd})
Veo en_out 0 PWL(0 0 {5n+tref} 0 {5.1n+tref} {vdd} {toff} {vdd} {toff+0.1n} 0 {tout_on} 0 {tout_on+0.1n} {vdd})
Vvc vc 0 {vcntrl}
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Xring vdd 0 en_ring vc b0 b1 ro ring
Xbuf vdd 0 en_out ro out outbuf
Cl out 0 100f
.ic v(vdd)={vdd}
.save v(vdd) v(ro) v(out)
.control
set noaskquit
option method=trap
let controls = vector(2)
let controls[0] = 0.3
let controls[1] = 0.632
let first_all = vector(32)
let last_all = vector(32)
let ring_dev_all = vector(32)
let high_ref = vector(2)
let periods = vector(2)

* SWEEP
let j = 0
while j < 2
  let v_control = controls[j]
  alterparam vcntrl = $&v_control
  let period = 0
  let k = 0
  while k < 16
    let t_shift = k*period/16
    alterparam shift = $&t_shift
    reset
    let t_off = toff0_v + t_shift
    let t_ring_on = t_off + tref_v + tdown_v
    let t_out_on = t_ring_on + twake_v + t_shift
    let t_end = t_out_on + 200n
    tran 0.05n $&t_end 0 0.05n uic
    let vmid = v(vdd)[0]/2

    * the ring's period once it runs again, kept from the k = 0 run as the phase step
    let t_p0 = t_out_on + 20n
    meas tran tpa when v(ro)=$&vmid rise=1 td=$&t_p0
    meas tran tpb when v(ro)=$&vmid rise=5 td=$&t_p0
    if k eq 0
      let period = (tpb - tpa)/4
      let periods[j] = period
    end

    * a whole pulse before the stop, and the last one before EN_OUT rises again
    let t_ref = t_off - 60n
    meas tran tr0 when v(out)=$&vmid rise=1 td=$&t_ref
    meas tran tf0 when v(out)=$&vmid fall=1 td=$&tr0
    let outm = v(out) * (time lt t_out_on)
    meas tran tlr when outm=$&vmid rise=last
    meas tran tlf when outm=$&vmid fall=last

    * the first pulse after EN_OUT rises, against the mean of the four after it
    meas tran tfr when v(out)=$&vmid rise=1 td=$&t_out_on
    meas tran tff when v(out)=$&vmid fall=1 td=$&tfr
    let high_sum = 0
    let n_pulse = 2
    while n_pulse < 6
      meas tran tsr when v(out)=$&vmid rise=$&n_pulse td=$&t_out_on
      meas tran tsf when v(out)=$&vmid fall=1 td=$&tsr
      let high_sum = high_sum + tsf - tsr
      let n_pulse = n_pulse + 1
    end
    let high_steady = high_sum/4
    let n_run = 16*j + k
    let first_all[n_run] = 100*(tff - tfr)/high_steady
    let last_all[n_run] = 100*(tlf - tlr)/(tf0 - tr0)
    if k eq 0
      let high_ref[j] = high_steady
    end

    * the ring's own high pulse just before EN_OUT rises, against one well after
    let t_chk = t_out_on - 40n
    meas tran trr when v(ro)=$&vmid rise=1 td=$&t_chk
    meas tran trf when v(ro)=$&vmid fall=1 td=$&trr
    meas tran tqr when v(ro)=$&vmid rise=1 td=$&tsr
    meas tran tqf when v(ro)=$&vmid fall=1 td=$&tqr
    let ring_dev_all[n_run] = 100*abs((trf - trr)/(tqf - tqr) - 1)

    let first_now = first_all[n_run]
    let last_now = last_all[n_run]
    let wait_ns = (tfr - t_out_on)*1e9
    echo "run V_CNTRL $&v_control k $&k: first $&first_now % last $&last_now %, first rise $&wait_ns ns after EN_OUT"
    destroy all
    let k = k + 1
  end
  let j = j + 1
end

* FIGURES
let first_lo = first_all[0,15]
let first_hi = first_all[16,31]
let last_lo = last_all[0,15]
let last_hi = last_all[16,31]
let first_pct_min = vecmin(first_all)
let first_pct_max = vecmax(first_all)
let first_pct_min_vc300 = vecmin(first_lo)
let first_pct_min_vc632 = vecmin(first_hi)
let last_pct_min = vecmin(last_all)
let last_pct_min_vc300 = vecmin(last_lo)
let last_pct_min_vc632 = vecmin(last_hi)
let ring_dev_pct_max = vecmax(ring_dev_all)
let period_ns_vc300 = periods[0]*1e9
let period_ns_vc632 = periods[1]*1e9
let high_ns_vc300 = high_ref[0]*1e9
let high_ns_vc632 = high_ref[1]*1e9
echo "period_ns_vc300 = $&period_ns_vc300"
echo "period_ns_vc632 = $&period_ns_vc632"
echo "high_ns_vc300 = $&high_ns_vc300"
echo "high_ns_vc632 = $&high_ns_vc632"
echo "ring_dev_pct_max = $&ring_dev_pct_max"
echo "first_pct_min_vc300 = $&first_pct_min_vc300"
echo "first_pct_min_vc632 = $&first_pct_min_vc632"
echo "last_pct_min_vc300 = $&last_pct_min_vc300"
echo "last_pct_min_vc632 = $&last_pct_min_vc632"
echo "first_pct_max = $&first_pct_max"
echo "first_pct_min = $&first_pct_min"
echo "last_pct_min = $&last_pct_min"
quit
.endc
.end
