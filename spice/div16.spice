* div16: four-stage TSPC ripple up-counter of Nowvane (ring clock / 16 for the phase generator and the counter)
* Ports: VDD VSS CLK D2 D4 D8 D16. Read (D16 D8 D4 D2) as a 4-bit number: it increments by one at each
* rising edge of CLK. D2 toggles on CLK rising (rising-edge TSPC, 9T); D4, D8, D16 toggle when the stage
* before falls (falling-edge TSPC, the dual 9T cell, clocked by the previous output). Each stage feeds its own
* output back to its data input (divide by 2). Outputs are rail-to-rail; between edges they are held by the
* latch stage, dynamically for half of their clock (at most 4 CLK periods = 200 ns at 20 MHz for D16).
* Sizes: all L = 0.13 um (speed: 150 MHz at ss 125 C); NMOS 0.3 um, PMOS 0.5 um; the clocked devices at
* minimum useful width so that CLK loads RO lightly (about 2 fF of gate).
.subckt div16 VDD VSS CLK D2 D4 D8 D16
* ---- stage 1: rising-edge TSPC toggle, CLK -> D2 ----
* p-latch, transparent while CLK low: X1 = not D2
XP11 p11 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP12 X1 CLK p11 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN11 X1 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* precharge stage: Y1 high while CLK low, pulled low at CLK high if X1 high
XP13 Y1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN12 Y1 X1 n12 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN13 n12 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* n-latch: D2 = not Y1 while CLK high, held while CLK low
XP14 D2 Y1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN14 D2 CLK n14 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN15 n14 Y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* ---- stage 2: falling-edge TSPC toggle, D2 -> D4 ----
* n-latch, transparent while D2 high: X2 = not D4
XP21 X2 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN21 X2 D2 n21 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN22 n21 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* pre-discharge stage: Y2 low while D2 high, pulled high at D2 low if X2 low
XN23 Y2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP22 p22 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP23 Y2 X2 p22 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* p-latch: D4 = not Y2 while D2 low, held while D2 high
XP24 p24 Y2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP25 D4 D2 p24 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN24 D4 Y2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- stage 3: falling-edge TSPC toggle, D4 -> D8 (as stage 2) ----
XP31 X3 D8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN31 X3 D4 n31 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN32 n31 D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN33 Y3 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP32 p32 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP33 Y3 X3 p32 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP34 p34 Y3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP35 D8 D4 p34 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN34 D8 Y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ---- stage 4: falling-edge TSPC toggle, D8 -> D16 (as stage 2) ----
XP41 X4 D16 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN41 X4 D8 n41 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN42 n41 D16 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN43 Y4 D8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP42 p42 D8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP43 Y4 X4 p42 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP44 p44 Y4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP45 D16 D8 p44 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN44 D16 Y4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* wire capacitance (undrawn): 1 fF on each internal node (a few um of metal 1/2 in a compact cell),
* 3 fF on each output (route to fvc_phases and the counter), 2 fF on CLK (route from the ring's RO)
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
