Nowvane closed loop: the whole transistor deck at one corner and temperature, started near lock
* Run by scripts/bench.py (bench loop), which includes spice/nowvane.spice and a codes file that
* holds the static sources of BAND, RN (one-hot RNC, RNF) and CS found by the trim at this corner.
* The analog core (V-I converter, VREF, FVC in PRE, OTA) starts from its operating point, found by
* benches/loop_op.sp with V_CNTRL held at the start voltage and passed in as initial conditions
* (uic); the ring, divider and phase generator start from 0 V, stopped. PRESET is released and HOLD
* low; EN_RING rises at 20 ns, and fvc_phases holds PRE (VCAP and VH at VREF) until the first PH1.
* V_CNTRL starts at @vc0@ V: the lock voltage that the block benches predict, less the offset of
* a +2% frequency error (architecture section 4, finding R8).
* Parameters: vc0, tstop, tstep. Output: a waveform file for scripts/bench.py (loop.dat).
VDD vdd 0 {vdd}
Ven_vi en_vi 0 {vdd}
Ven_amp en_amp 0 {vdd}
Vpreset preset 0 0
Vhold hold 0 0
Ven_ring en_ring 0 PWL(0 0 20n 0 20.1n {vdd})
Xdut vdd 0 en_vi en_amp preset hold en_ring band0 band1
+ rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 clk_out clk_div nowvane
* the specified output load, and the logic's counter input on CLK_DIV
Cload clk_out 0 100f
Cdiv clk_div 0 10f
* The whole deck's operating point is not used: the stopped ring and the TSPC divider give it no
* solution (docs/failures.md F12). VDD and V_CNTRL are named here too; under uic a cap_cmim is a
* 55 mOhm resistor into an internal node, which the analog core's initial conditions also set.
.ic v(vdd)={vdd} v(xdut.vcntrl)=@vc0@ v(xdut.xota.xcf1.1)=@vc0@ v(xdut.xota.xcf2.1)=@vc0@
.control
set wr_singlescale
set wr_vecnames
* a charge tolerance 100 times tighter than ngspice's default: at -40 C the default stopped the run
* with "timestep too small" (docs/failures.md F32)
option chgtol=1e-16
tran @tstep@ @tstop@ 0 @tstep@ uic
wrdata loop.dat v(clk_out) i(vdd) v(xdut.vcntrl) v(clk_div) v(xdut.vh) v(xdut.vref)
rusage time
quit
.endc
.end
