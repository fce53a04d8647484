Nowvane analog core at its operating point: the start of the closed loop
* Run by scripts/bench.py before benches/loop.sp. The instances and their nets carry the names that
* they have inside spice/nowvane.spice, so that each node voltage found here becomes an initial
* condition of the whole deck (prefixed xdut.). The analog core is as the sequencer leaves it before
* EN_RING: V-I converter and amplifier on, PRESET released, fvc_phases with EN low (PH2 and PRE high,
* PH1 and PHS low), and V_CNTRL held at the start voltage @vc0@ V by a source. The ring and divider are
* not here: with the ring stopped they give the operating point no solution (failure note F12).
VDD vdd 0 {vdd}
Ven en 0 {vdd}
.include $ROOT/benches/loop_core.inc
Vcn vcntrl 0 @vc0@
.control
op
print all
quit
.endc
.end
