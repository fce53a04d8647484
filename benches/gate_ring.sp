gate_ring: RO of the running ring, recorded for the gate sweep of benches/gate_sweep.sp
* The ring, div16 and outbuf load RO as in spice/nowvane.spice, with EN_OUT high so that outbuf
* gates as it does at lock. The run starts from power-on (uic) with EN_RING low until 5 ns, and the
* period has settled within 0.02% by 100 ns.
.param vcntrl=0.3 tstop=300n
VDD vdd 0 {vdd}
Ven en_ring 0 PWL(0 0 5n 0 5.1n {vdd})
Veo en_out 0 PWL(0 0 20n 0 20.1n {vdd})
Vvc vc 0 {vcntrl}
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Xring vdd 0 en_ring vc b0 b1 ro ring
Xdiv vdd 0 ro d2 d4 d8 d16 div16
Xbuf vdd 0 en_out ro out outbuf

* LOADS AND WIRING
Cl out 0 100f
Cw_ro ro 0 8f
Cw_d d2 0 4f
Cw_d4 d4 0 4f
Cw_d8 d8 0 4f
Cw_d16 d16 0 8f
.ic v(vdd)={vdd}
.save v(vdd) v(ro)
.control
option method=trap
tran 0.05n @tstop@ 0 0.05n uic
set wr_singlescale
set wr_vecnames
wrdata gate_ring_@case@.dat v(ro)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
quit
.endc
.end
