.subckt outbuf VDD VSS EN IN OUT
* EN is EN_OUT, which the logic moves only while the ring runs. The latch passes it only while IN is
* low, so a pulse in progress always completes and the first pulse after EN rises is whole.

* IN inverter for the latch's NMOS, minimum size
XPI INB IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNI INB IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* clock-gating latch: small, it charges ~5 fF within a clock half
XTP ENO IN EN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTN ENO INB EN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ENO keeper: the weak inverter back (0.15/0.5 um) has a fifth of the gate's drive, so EN overrides it
XPF ENOB ENO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNF ENOB ENO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPK ENO ENOB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XNK ENO ENOB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* NAND2: drives the final inverter's 13 fF in ~60 ps, IN sees ~4 fF
* The series NMOS are about twice the PMOS strength, so both edges of nb match (duty).
XPA nb IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPB nb ENO VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNA nb IN nx VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XNB nx ENO VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* final inverter: ~150 ps edges into 100 fF at tt, P/N 2:1 for equal edges (duty)
XP2 OUT nb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XN2 OUT nb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* estimated wiring (undrawn): 0.5 to 1 fF of short metal 1 inside, 2 fF for the route from RO
Cw1 nb VSS 1f
Cw2 nx VSS 0.5f
Cw3 IN VSS 2f
Cw4 ENO VSS 1f
Cw5 INB VSS 0.5f
Cw6 ENOB VSS 0.5f
.ends outbuf
