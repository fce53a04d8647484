fvc_decay: the held V_H's settling from PRE's release, whose ratio from one FVC period to the next is a = C_L/(C_L + C_S)
* An ideal I_FVC a quarter below the balance current at 64 MHz leaves V_H settling away from the
* preset level as a^n. The divider's outputs are the balance bench's ripple up-count from time 0, so
* scripts/blocks.py reads the held samples at count 13.5 of each period as it does there.
VDD vdd 0 {vdd}
II vdd iin DC @iin@
VR0 vr0 0 {vdd/2}
* the divider's source impedance
RREF vr0 vref 50k
Ven_ring en_ring 0 PWL(0 0 20n 0 20.1n {vdd})
VD2 d2s 0 PULSE(0 {vdd} {1*@tr@+100p} 50p 50p {1*@tr@-50p} {2*@tr@})
VD4 d4s 0 PULSE(0 {vdd} {2*@tr@+200p} 50p 50p {2*@tr@-50p} {4*@tr@})
VD8 d8s 0 PULSE(0 {vdd} {4*@tr@+300p} 50p 50p {4*@tr@-50p} {8*@tr@})
VD16 d16s 0 PULSE(0 {vdd} {8*@tr@+400p} 50p 50p {8*@tr@-50p} {16*@tr@})
RD2 d2s d2 2k
RD4 d4s d4 2k
RD8 d8s d8 2k
RD16 d16s d16 2k
.param code=@code@
VC0 cs0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 cs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 cs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 cs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 cs4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 cs5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC6 cs6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Xph vdd 0 en_ring d2 d4 d8 d16 ph1 ph1b ph2 ph2b phs phsb pre preb fvc_phases
Xfvc vdd 0 iin vref vh ph1 ph1b ph2 ph2b phs phsb pre preb cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core
.control
option method=trap
tran 10p @tstop@ 0 @tmax@
meas tran vh_end find v(vh) at=@tstop@
set wr_singlescale
set wr_vecnames
wrdata decay.dat v(vh)
quit
.endc
.end
