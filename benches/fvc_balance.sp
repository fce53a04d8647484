Nowvane balance bench: V-I converter, FVC and OTA clocked through a real source impedance
* V_CNTRL is held at the ring's lock voltage for this temperature and supply, because the OTA's
* offset moves with its output voltage. The OTA's current and V_H show how far the clock is from
* balance.
VDD vdd 0 {vdd}
Ven en 0 PWL(0 {vdd*(1 - enstart)} 50n {vdd*(1 - enstart)} 60n {vdd})
Ven_ring en_ring 0 PWL(0 {vdd*@warm@} {tclk+20n} {vdd*@warm@} {tclk+20.1n} {vdd})
Vzero zero 0 0
* divider outputs: ripple up-count, 100 ps a stage, through a small TSPC stage's 2 kOhm
VD2 d2s 0 PULSE(0 {vdd} {tclk+1*@tr@+100p} 50p 50p {1*@tr@-50p} {2*@tr@})
VD4 d4s 0 PULSE(0 {vdd} {tclk+2*@tr@+200p} 50p 50p {2*@tr@-50p} {4*@tr@})
VD8 d8s 0 PULSE(0 {vdd} {tclk+4*@tr@+300p} 50p 50p {4*@tr@-50p} {8*@tr@})
VD16 d16s 0 PULSE(0 {vdd} {tclk+8*@tr@+400p} 50p 50p {8*@tr@-50p} {16*@tr@})
RD2 d2s d2 2k
RD4 d4s d4 2k
RD8 d8s d8 2k
RD16 d16s d16 2k
Xvref vdd 0 en vref vref_div
Xvi vdd 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15 rp0 rp1 rp2 rp3 rp4 ifvc iota vsense vi_conv
Xph vdd 0 en_ring d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
Xfvc vdd 0 ifvc vref vh ph1 ph1b ph2 ph2b phs phsb pre preb cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core
Xota vdd 0 en iota vsense vh vref zero zero vcntrl ota
Cw_vsense vsense 0 10f
Vcn vcntrl 0 @vcn@
* With enstart = 0 the run starts from the operating point with EN high. That point can leave the V-I
* converter stalled (F36), and scripts/blocks.py then reruns with enstart = 1, where EN rises at 50 ns
* and the clock starts at tclk, once the converter runs.
* Every run ends half a ring cycle into the period after its last, in count 0, where no edge is near.
* With warm = 1 the run continues an earlier one from that state: scripts/blocks.py gives every node
* its value there as an initial condition, so the operating point is that state, and tclk is minus
* half a ring cycle, so that the divider's sources take up the count where it stopped (F91).
* reltol 1e-5 because ct floats between PH1 and PH2, and at the default each period's Newton error
* stays on it, 1 to 2 mV on V_H (F43); at 1e-4 three integrator settings of one run gave balances 175
* ppm apart (F86). trtol 30 takes a quarter of the time steps off at 3 ppm from the default's balance
* (F91). No rshunt, which leads the operating point into the stalled state at ss (F48).
* Time steps of at most 8 ns, a ring cycle's half: the divider's edges set the steps inside PH1, and
* a 2 ns cap cost 11 to 14% more time for 5 to 18 ppm of balance (F105).
.option reltol=1e-5 trtol=30
.control

* stalled operating point
* A run from the operating point ends as soon as the V-I converter shows its stalled state, at the
* point itself or once the transient's own operating point falls into it, so that the start from
* EN costs no whole transient first.
if @enstart@ + @warm@ = 0
  op
  let stall = abs(v(vsense) - v(vref))
  if stall > 20m
    echo "stalled_op_v = $&stall"
    quit
  end
  let sense_floor = v(vref) - 0.1
  stop when v(vsense) < $&sense_floor
end

* output step half a ring cycle, for the state at tstop
tran @thalf@ @tstop@ 0 8n
if @enstart@ + @warm@ = 0
  let t_last = vecmax(time)
  if t_last < @tstop@*0.999
    let stall = vecmax(v(vref)) - vecmin(v(vsense))
    echo "stalled_op_v = $&stall"
    quit
  end
end
set wr_singlescale
set wr_vecnames
wrdata balance.dat v(vh) v(vref) v(vsense) i(vcn)
meas tran vh_avg avg v(vh) from=@t1@ to=@t2@
meas tran vref_avg avg v(vref) from=@t1@ to=@t2@
meas tran iout avg i(vcn) from=@t1@ to=@t2@
meas tran ifvc_avg avg i(vdd) from=@t1@ to=@t2@
let iout_na = iout*1e9
echo "vh_v = $&vh_avg"
echo "vref_v = $&vref_avg"
echo "iout_na = $&iout_na"
* every node on the output grid, the last row being a continuation's start
linearize
wrdata state.dat all
rusage time
quit
.endc
.end
