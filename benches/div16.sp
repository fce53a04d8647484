div16: TSPC ripple up-counter, frequency, ratio, power and the states it steps through
.csparam fclk_v={fclk}
VDD vdd 0 {vdd}
* ideal clock, 200 ohm standing in for RO's output stage
VCK ck0 0 PULSE(0 {vdd} {0.25/fclk} 100p 100p {0.5/fclk-100p} {1/fclk})
RCK ck0 clk 200
XD vdd 0 clk d2 d4 d8 d16 div16
* gates of fvc_phases and the counter's synchroniser
CL2 d2 0 5f
CL4 d4 0 5f
CL8 d8 0 5f
CL16 d16 0 5f
.control
option method=trap
let tper = 1/fclk_v
let tmax = tper/50
let tstop = 72*tper
tran $&tmax $&tstop 0 $&tmax
let vh = v(vdd)[0]/2
* frequency of D16 over two of its periods, after 24 CLK cycles of start-up
let tsk = 24*tper
meas tran ta when v(d16)=$&vh rise=1 td=$&tsk
meas tran tb when v(d16)=$&vh rise=3 td=$&tsk
let f16 = 2/(tb-ta)/1e6
let ratio = fclk_v/1e6/f16
let ratio_ok = (ratio gt 15.99) & (ratio lt 16.01)
meas tran iavg avg i(VDD) from=$&ta to=$&tb
let p = -iavg*v(vdd)[0]*1e6
echo "f_d16_mhz = $&f16"
echo "ratio = $&ratio"
echo "ratio_ok = $&ratio_ok"
echo "power_uw = $&p"
* states: sample D16 D8 D4 D2 in the middle of CLK high (quarter period after each rising edge)
meas tran tr0 when v(clk)=$&vh rise=24
let seen = vector(16)*0
let nerr = 0
let prev = -1
let k = 0
let seq = vector(32)
while k < 32
  let ts = tr0 + (k+0.25)*tper
  meas tran s2 find v(d2) at=$&ts
  meas tran s4 find v(d4) at=$&ts
  meas tran s8 find v(d8) at=$&ts
  meas tran s16 find v(d16) at=$&ts
  let st = 8*(s16 gt vh) + 4*(s8 gt vh) + 2*(s4 gt vh) + (s2 gt vh)
  let seq[k] = st
  let seen[st] = 1
  let nxt = prev + 1
  if nxt eq 16
    let nxt = 0
  end
  if prev ge 0
    if st ne nxt
      let nerr = nerr + 1
    end
  end
  let prev = st
  let k = k + 1
end
let nseen = mean(seen)*16
echo "states_seen = $&nseen"
echo "count_faults = $&nerr"
echo "sequence: $&seq"
* an "Error" line fails the run in scripts/spice_run.py
if ratio_ok = 0
  echo "Error: divide ratio is not 16"
end
if nerr gt 0
  echo "Error: the count sequence is broken"
end
quit
.endc
.end
