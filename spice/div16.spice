.subckt div16 VDD VSS CLK D2 D4 D8 D16
* L 0.13 um throughout for 150 MHz at ss 125 C. NMOS 0.3 um and PMOS 0.5 um, the clocked devices at
* minimum useful width so that CLK loads RO with only ~2 fF of gate.
* (D16 D8 D4 D2) counts up by one on each rising CLK edge. Each output is held dynamically for half
* of its clock, up to 200 ns for D16 at 20 MHz.

* STAGE 1 (RISING-EDGE TSPC, CLK TO D2)
* p-latch, X1 = not D2 while CLK is low
XP11 p11 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP12 X1 CLK p11 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN11 X1 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* precharge stage
XP13 Y1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN12 Y1 X1 n12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN13 n12 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* n-latch, D2 = not Y1 while CLK is high
XP14 D2 Y1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN14 D2 CLK n14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN15 n14 Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* STAGE 2 (FALLING-EDGE TSPC, D2 TO D4)
* n-latch, X2 = not D4 while D2 is high
XP21 X2 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN21 X2 D2 n21 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN22 n21 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* pre-discharge stage
XN23 Y2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP22 p22 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP23 Y2 X2 p22 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* p-latch, D4 = not Y2 while D2 is low
XP24 p24 Y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP25 D4 D2 p24 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN24 D4 Y2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* STAGE 3 (AS STAGE 2, D4 TO D8)
XP31 X3 D8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN31 X3 D4 n31 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN32 n31 D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN33 Y3 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP32 p32 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP33 Y3 X3 p32 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP34 p34 Y3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP35 D8 D4 p34 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN34 D8 Y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* STAGE 4 (AS STAGE 2, D8 TO D16)
XP41 X4 D16 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN41 X4 D8 n41 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN42 n41 D16 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN43 Y4 D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP42 p42 D8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP43 Y4 X4 p42 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP44 p44 Y4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP45 D16 D8 p44 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN44 D16 Y4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ESTIMATED WIRING
* Undrawn: 1 fF of metal 1 and 2 on each internal node, 3 fF for each output's route to fvc_phases
* and the counter, 2 fF for the route from RO.
Cw1 X1 VSS 1f
Cw2 Y1 VSS 1f
Cw3 X2 VSS 1f
Cw4 Y2 VSS 1f
Cw5 X3 VSS 1f
Cw6 Y3 VSS 1f
Cw7 X4 VSS 1f
Cw8 Y4 VSS 1f
CwD2 D2 VSS 3f
CwD4 D4 VSS 3f
CwD8 D8 VSS 3f
CwD16 D16 VSS 3f
CwC CLK VSS 2f
.ends div16
