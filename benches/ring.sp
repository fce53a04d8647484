ring bench: each band at VPRE, the bands' cover of 64 MHz, K_vco at 64 MHz and the ring's current
* V_CNTRL from a source and RO into div16, outbuf and their route. Band 3 at ss runs near 21 MHz at
* VPRE, so ten cycles from 0.5 us fit in 1.3 us.
VDD vdd 0 {vdd}
VVC vc 0 {vdd/2}
VEN en 0 PWL(0 0 5n 0 5.1n {vdd})
VB0 b0 0 0
VB1 b1 0 0
XR vdd 0 en vc b0 b1 ro ring
CL ro 0 20f

.control
option method=trap
let vsupply = @vdd[dc]
let half = vsupply / 2
let vpre = vsupply / 2
let ftarget = 64
let bandf = vector(4)
let fpoint = 0
let ipoint = 0

* BANDS AT VPRE
let band = 0
while band < 4
  let bit1 = floor(band / 2)
  let bit0 = band - 2 * bit1
  let level0 = bit0 * vsupply
  let level1 = bit1 * vsupply
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  tran 0.1n 1.3u 0 0.1n
  meas tran t1 when v(ro)=$&half rise=1 td=0.5u
  meas tran t11 when v(ro)=$&half rise=11 td=0.5u
  let bandf[band] = 10 / (t11 - t1) / 1e6
  destroy
  let band = band + 1
end

* cover: the lesser margin of band 0 above and band 3 below 64 MHz
let above = 100 * (bandf[0] / ftarget - 1)
let below = 100 * (1 - bandf[3] / ftarget)
let cover = min(above, below)

* KEPT BAND
* Calibration keeps the slowest band that reaches 64 MHz at VPRE, or band 0 where none does.
let kept = 0
let band = 1
while band < 4
  if bandf[band] >= ftarget
    let kept = band
  end
  let band = band + 1
end
let bit1 = floor(kept / 2)
let bit0 = kept - 2 * bit1
let level0 = bit0 * vsupply
let level1 = bit1 * vsupply
alter vb0 dc = $&level0
alter vb1 dc = $&level1

* LOCK POINT AND GAIN
* Two secant steps from VPRE find V_CNTRL at 64 MHz, then +/-10 mV about it give K_vco. The points
* run in order: secant from (va, fa) and (vb, fb), then the two gain points.
let va = vpre
let fa = bandf[kept]
let vb = vpre + 0.1
let fb = 0
let vlock = 0
let fminus = 0
let fplus = 0
let ilock = 0
let step = 0
while step < 5
  let vpoint = vb
  if step = 2
    let vpoint = vlock - 0.01
  end
  if step = 3
    let vpoint = vlock + 0.01
  end
  if step = 4
    let vpoint = vlock
  end
  alter vvc dc = $&vpoint
  tran 0.1n 1.3u 0 0.1n
  meas tran t1 when v(ro)=$&half rise=1 td=0.5u
  meas tran t11 when v(ro)=$&half rise=11 td=0.5u
  meas tran iavg avg i(vdd) from=$&t1 to=$&t11
  let fpoint = 10 / (t11 - t1) / 1e6
  let ipoint = -iavg * 1e6
  destroy
  if step < 2
    let fb = fpoint
    let vlock = vb + (ftarget - fb) * (vb - va) / (fb - fa)
    let va = vb
    let fa = fb
    let vb = vlock
  end
  if step = 2
    let fminus = fpoint
  end
  if step = 3
    let fplus = fpoint
  end
  if step = 4
    let flock = fpoint
    let ilock = ipoint
  end
  let step = step + 1
end
let kvco = (fminus - fplus) / 0.02

let band0 = bandf[0]
let band1 = bandf[1]
let band2 = bandf[2]
let band3 = bandf[3]
echo "band0_mhz = $&band0"
echo "band1_mhz = $&band1"
echo "band2_mhz = $&band2"
echo "band3_mhz = $&band3"
echo "cover_pct = $&cover"
echo "kept_band = $&kept"
echo "vcntrl_lock_v = $&vlock"
echo "lock_mhz = $&flock"
echo "kvco_mhz_per_v = $&kvco"
echo "i_lock_ua = $&ilock"
rusage time
quit
.endc
.end
