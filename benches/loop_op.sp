Nowvane analog core at its operating point: the start of the closed loop
* Instances and nets carry their names in spice/nowvane.spice, so each node voltage becomes an initial
* condition of benches/loop.sp under xdut. The ring and divider are left out because, stopped, they
* leave the operating point no solution (F12).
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
