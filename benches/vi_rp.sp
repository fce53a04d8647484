* vi_rp bench: I_FVC at every R_P fine-trim code, in one run from EN rising
.param rn=148 vout=0.5
.param tfirst=40u tslot=8u tedge=10n
VDDV vddv 0 {vdd}
VDDR vddr 0 {vdd}
VEN en 0 pwl(0 0 2u 0 2.02u {vdd})
XREF vddr 0 en vref vref_div

* R_N code, one-hot
VC0 rnc0 0 {vdd*(floor(rn/16)==0)}
VC1 rnc1 0 {vdd*(floor(rn/16)==1)}
VC2 rnc2 0 {vdd*(floor(rn/16)==2)}
VC3 rnc3 0 {vdd*(floor(rn/16)==3)}
VC4 rnc4 0 {vdd*(floor(rn/16)==4)}
VC5 rnc5 0 {vdd*(floor(rn/16)==5)}
VC6 rnc6 0 {vdd*(floor(rn/16)==6)}
VC7 rnc7 0 {vdd*(floor(rn/16)==7)}
VC8 rnc8 0 {vdd*(floor(rn/16)==8)}
VC9 rnc9 0 {vdd*(floor(rn/16)==9)}
VC10 rnc10 0 {vdd*(floor(rn/16)==10)}
VC11 rnc11 0 {vdd*(floor(rn/16)==11)}
VC12 rnc12 0 {vdd*(floor(rn/16)==12)}
VC13 rnc13 0 {vdd*(floor(rn/16)==13)}
VC14 rnc14 0 {vdd*(floor(rn/16)==14)}
VC15 rnc15 0 {vdd*(floor(rn/16)==15)}
VF0 rnf0 0 {vdd*(rn-16*floor(rn/16)==0)}
VF1 rnf1 0 {vdd*(rn-16*floor(rn/16)==1)}
VF2 rnf2 0 {vdd*(rn-16*floor(rn/16)==2)}
VF3 rnf3 0 {vdd*(rn-16*floor(rn/16)==3)}
VF4 rnf4 0 {vdd*(rn-16*floor(rn/16)==4)}
VF5 rnf5 0 {vdd*(rn-16*floor(rn/16)==5)}
VF6 rnf6 0 {vdd*(rn-16*floor(rn/16)==6)}
VF7 rnf7 0 {vdd*(rn-16*floor(rn/16)==7)}
VF8 rnf8 0 {vdd*(rn-16*floor(rn/16)==8)}
VF9 rnf9 0 {vdd*(rn-16*floor(rn/16)==9)}
VF10 rnf10 0 {vdd*(rn-16*floor(rn/16)==10)}
VF11 rnf11 0 {vdd*(rn-16*floor(rn/16)==11)}
VF12 rnf12 0 {vdd*(rn-16*floor(rn/16)==12)}
VF13 rnf13 0 {vdd*(rn-16*floor(rn/16)==13)}
VF14 rnf14 0 {vdd*(rn-16*floor(rn/16)==14)}
VF15 rnf15 0 {vdd*(rn-16*floor(rn/16)==15)}

* R_P code: a binary up-count, code 0 until tfirst, then one code each tslot
* The count stands in for an alter between codes, which a second transient would follow with a new
* operating point, and that point can leave the converter stalled (F36, F47). A code takes 8 us,
* because at ss 125 C I_FVC still moved 8 ppm within the window of a 5 us code.
VP0 rp0 0 PULSE(0 {vdd} {tfirst+1*tslot} {tedge} {tedge} {1*tslot-tedge} {2*tslot})
VP1 rp1 0 PULSE(0 {vdd} {tfirst+2*tslot} {tedge} {tedge} {2*tslot-tedge} {4*tslot})
VP2 rp2 0 PULSE(0 {vdd} {tfirst+4*tslot} {tedge} {tedge} {4*tslot-tedge} {8*tslot})
VP3 rp3 0 PULSE(0 {vdd} {tfirst+8*tslot} {tedge} {tedge} {8*tslot-tedge} {16*tslot})
VP4 rp4 0 PULSE(0 {vdd} {tfirst+16*tslot} {tedge} {tedge} {16*tslot-tedge} {32*tslot})

XVI vddv 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15
+ rp0 rp1 rp2 rp3 rp4 ifvc iota sense vi_conv

* LOADS
* as benches/vi_conv.sp: IFVC into an ideal VCAP, SENSE into the OTA's reference side, IOTA into a diode
VOUT ifvc 0 {vout}
XML1 sensel sense 0 0 sg13_lv_nmos w=3u l=10u ng=1
XMH1 vddv sense sensel 0 sg13_lv_nmos w=10u l=2u ng=1
Cws sense 0 10f
VIO iota iod 0
XMD iod iod 0 0 sg13_lv_nmos w=2u l=2u ng=1

* reltol 1e-6 because a step is 380 ppm of I_FVC and its DNL must read to a few ppm. Steps of up
* to 100 ns within a code gave every code's ratio as with 20 ns, to the printed digit, in 61% of the
* time (F105).
.option reltol=1e-6
.tran 10n {tfirst+32*tslot} 0 100n
.control
run

* the count's timing, read back from its first two edges
meas tran t_rp0 WHEN v(rp0)=0.6 RISE=1
meas tran t_rp1 WHEN v(rp1)=0.6 RISE=1
let tslot = t_rp1 - t_rp0
let tfirst = t_rp0 - tslot

* I_FVC per code over the last 3 us of its slot, and over the halves of that window
* A code whose halves differ by more than 5 ppm (1.3% of a step) has not settled. A failed measure keeps its old
* value, so each result is cleared first.
let ifvc = vector(32)
let c = 0
while c < 32
  let ta = tfirst + (c + 1)*tslot - 3u
  let tm = ta + 1.5u
  let tb = tfirst + (c + 1)*tslot - 20n
  let iw = 0
  let ih1 = 0
  let ih2 = 0
  meas tran iw AVG i(VOUT) from=$&ta to=$&tb
  meas tran ih1 AVG i(VOUT) from=$&ta to=$&tm
  meas tran ih2 AVG i(VOUT) from=$&tm to=$&tb
  if iw = 0
    echo "vi_rp error: the measure of code $&c failed"
  end
  if abs(ih2/ih1 - 1) > 5e-6
    let drift = (ih2/ih1 - 1)*1e6
    echo "vi_rp error: I_FVC at code $&c still moves $&drift ppm in its window"
  end
  let ifvc[c] = iw
  let c = c + 1
end

* stalled converter: SENSE far below VREF (F49)
let vtap = v(vref) - v(sense)
meas tran vtapf AVG vtap from=$&ta to=$&tb
if abs(vtapf) > 20m
  echo "vi_rp error: SENSE ends $&vtapf V from VREF, the stalled state"
end

* FIGURES
let i_mid_ua = ifvc[16]*1e6
echo "i_fvc_mid_ua = $&i_mid_ua"
let c = 0
while c < 32
  let ppm = (ifvc[c]/ifvc[16] - 1)*1e6
  if c < 10
    echo "rp_ppm_0$&c = $&ppm"
  else
    echo "rp_ppm_$&c = $&ppm"
  end
  let c = c + 1
end
rusage time
quit
.endc
.end
