ring_standby: V_CNTRL floated on C_F with the ring on it, through the sequencer's stop into standby
* The ring runs at vc0 until HOLD rises at thold. One reference cycle later (DOWN_HOLD) EN_RING,
* EN_AMP and EN_VI fall together, and V_CNTRL is followed for ten more cycles. With nwake > 0 the
* wake follows as the sequencer steps it, EN_VI, EN_AMP and then EN_RING with HOLD released at
* nwake cycles from HOLD's rise, and the loop recovers for trecover. vc0, b0, b1, fvc_gain and
* fvc_tau have no defaults.
.param tref={1/32768}
.param tfvc={16/64e6}
.param thold=8u
.param tstop={thold+tref}
.param nwake=0
.param vos=0
.param trecover=10u
.param twake={nwake > 0 ? thold+nwake*tref : thold+20*tref}
.param tsample={nwake > 0 ? twake+tfvc : 1}
.param trelease={nwake > 0 ? twake : 1}
.csparam tref_v={tref}
.csparam tfvc_v={tfvc}
.csparam thold_v={thold}
.csparam tstop_v={tstop}
.csparam twake_v={twake}
.csparam nwake_v={nwake}
.csparam trecover_v={trecover}
VDD vdd 0 {vdd}

* SEQUENCE
Ven_ring en_ring 0 PWL(0 0 0.1u 0 0.101u {vdd} {tstop} {vdd} {tstop+1n} 0 {twake} 0 {twake+1n} {vdd})
Ven_amp en_amp 0 PWL(0 {vdd} {tstop} {vdd} {tstop+1n} 0 {twake-tref} 0 {twake-tref+1n} {vdd})
Ven_vi en_vi 0 PWL(0 {vdd} {tstop} {vdd} {tstop+1n} 0 {twake-2*tref} 0 {twake-2*tref+1n} {vdd})
Vhold hold 0 PWL(0 0 {thold} 0 {thold+1n} {vdd} {trelease} {vdd} {trelease+1n} 0)
Vpreset preset 0 0
VB0 b0 0 {b0*vdd}
VB1 b1 0 {b1*vdd}

* BLOCKS
Xota vdd 0 en_amp ib sense vh vref preset hold vc ota
Xring vdd 0 en_ring vc b0 b1 ro ring
CL ro 0 20f
Cw_vc vc 0 6f

* STAND-INS
* VREF (and VPRE on it) is VDD/2 while EN_VI is high and 0 V after, behind the divider's 55 kOhm.
* The vref_div cell itself stopped an ff run at 125 C with a time step too small at its EN inverter.
BVREF vref_source 0 V = 0.5*v(en_vi)
RVREF vref_source vref 55k
* IOTA is the V-I converter's constant-gm bias, off with EN_VI.
BIB vdd ib I = 0.3u*v(en_vi)/{vdd}
* SENSE is the OTA's reference in the top level. It stands in here as VREF plus vos, the V-I
* converter's and the OTA's offsets of a mismatch sample, so that the OTA's output node rails one way
* or the other in WAKE_AMP and shares its charge with C_F when HOLD falls.
BSENSE sense 0 V = v(vref) + {vos}*v(en_vi)/{vdd}
* V_H stands in for the FVC, VREF*|K_vco|/F per volt of V_CNTRL off vc0 (fvc_gain, from the ring's
* measured tuning), through the lag of its C_L memory (fvc_tau). PRE holds it at VREF from HOLD's
* rise, and the first sample after the restart comes one FVC period after EN_RING. The lag also
* keeps V_H free of steps, because a step on it stopped runs with a time step too small at xota.n1m.
Vsample sampling 0 PWL(0 {vdd} {thold} {vdd} {thold+1n} 0 {tsample} 0 {tsample+1n} {vdd})
BVH vh_target 0 V = v(vref) + {fvc_gain}*(v(vc) - {vc0})*v(sampling)/{vdd}
RVH vh_target vh {fvc_tau/1p}
CVH vh 0 1p

.control
* Gear, because trap stopped runs at ff and ss 125 C with a time step too small at the OTA's
* floating input stack (xota.n1m).
option method=gear
let t_end = tstop_v + 10*tref_v
if nwake_v gt 0
  let t_end = twake_v + trecover_v
end
tran 1n $&t_end 0 0.5u

* MEASURES
* A failed measure keeps its old value, so each one starts from a sentinel and is checked.
let unset = 1e9
let t_h0 = thold_v - 0.5u
let t_s0 = tstop_v - 0.5u
let t_s1 = tstop_v + 1u
let t_f0 = thold_v - 1u
let vh = v(vdd)[0]/2
let v_hold = unset
let v_pre_stop = unset
let v_post_stop = unset
meas tran v_hold avg v(vc) from=$&t_h0 to=$&thold_v
meas tran v_pre_stop avg v(vc) from=$&t_s0 to=$&tstop_v
meas tran v_post_stop find v(vc) at=$&t_s1
if v_hold eq unset
  echo "droop check failed: measure v_hold"
end
if v_pre_stop eq unset
  echo "droop check failed: measure v_pre_stop"
end
if v_post_stop eq unset
  echo "droop check failed: measure v_post_stop"
end
let vring_stop = unset
meas tran vring_stop avg v(xring.vring) from=$&t_s0 to=$&tstop_v
if vring_stop eq unset
  echo "droop check failed: measure vring_stop"
end
echo "vring_stop_v = $&vring_stop"
let running_mv = (v_pre_stop - v_hold)*1e3
let kick_mv = (v_post_stop - v_pre_stop)*1e3
let f_r1 = unset
let f_r21 = unset
meas tran f_r1 when v(ro)=$&vh rise=1 td=$&t_f0
meas tran f_r21 when v(ro)=$&vh rise=21 td=$&t_f0
if f_r1 eq unset or f_r21 eq unset
  echo "droop check failed: measure f_r1 or f_r21"
end
let f_hold = 20/(f_r21 - f_r1)/1e6
echo "f_hold_mhz = $&f_hold"
echo "v_hold_v = $&v_hold"
echo "hold_running_mv = $&running_mv"
echo "stop_kick_mv = $&kick_mv"

* droop after n cycles from HOLD's rise
foreach n 1 2 3 4 5 6 7 8 9 10 11
  let t_n = thold_v + $n*tref_v
  if t_n gt t_end or (nwake_v gt 0 and $n ge nwake_v)
    break
  end
  let v_n = unset
  meas tran v_n find v(vc) at=$&t_n
  if v_n eq unset
    echo "droop check failed: measure v_n at $n cycles"
  end
  let droop_n = (v_hold - v_n)*1e3
  echo "droop_mv_$n = $&droop_n"
  if $n eq 2
    let v_2 = v_n
  end
  if $n eq 5
    let v_5 = v_n
  end
end

* stopped leak, cycles 2 to 5 while EN_VI is still low
if nwake_v eq 0 or nwake_v ge 7
  let leak = (v_5 - v_2)/(3*tref_v)
  echo "standby_leak_mv_per_ms = $&leak"
end

* wake: V_CNTRL as the ring restarts, up to the loop's first sample one FVC period after EN_RING
if nwake_v gt 0
  let t_w = twake_v - 0.1u
  let t_r = twake_v + 0.1u
  let t_sample = twake_v + tfvc_v
  let vring_wake = unset
  let ota_out = unset
  let v_before = unset
  let v_release = unset
  let v_start = unset
  meas tran vring_wake find v(xring.vring) at=$&t_w
  meas tran ota_out find v(xota.nout) at=$&t_w
  meas tran v_before find v(vc) at=$&t_w
  meas tran v_release find v(vc) at=$&t_r
  meas tran v_start find v(vc) at=$&t_sample
  if vring_wake eq unset or ota_out eq unset or v_before eq unset or v_release eq unset or v_start eq unset
    echo "droop check failed: measure vring_wake, ota_out, v_before, v_release or v_start"
  end
  let before_mv = (v_before - v_hold)*1e3
  let release_mv = (v_release - v_before)*1e3
  let restart_mv = (v_start - v_before)*1e3
  let wake_mv = (v_hold - v_start)*1e3
  * the loaded drift between the stop kick and the wake, which the loop model takes
  let drift = (v_before - v_post_stop)/(t_w - t_s1)
  echo "vring_before_wake_v = $&vring_wake"
  echo "ota_out_before_wake_v = $&ota_out"
  echo "before_wake_mv = $&before_mv"
  echo "release_100ns_mv = $&release_mv"
  echo "restart_step_mv = $&restart_mv"
  echo "wake_droop_mv = $&wake_mv"
  echo "standby_drift_mv_per_ms = $&drift"
  let t_last = unset
  meas tran t_last when v(ro)=$&vh rise=1 td=$&t_w
  if t_last eq unset
    echo "droop check failed: measure t_last, the ring did not restart"
  end
  * RO for the count of cycles gained or lost after the wake (scripts/bench.py)
  wrdata wake.dat v(ro) v(vc)
end
quit
.endc
.end
