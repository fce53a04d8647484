* outbuf: clock-gated, tapered output buffer of Nowvane: OUT = IN and ENO, into 100 fF (CLK_OUT route and pad)
* Ports: VDD VSS EN IN OUT. EN is the top level's EN_OUT, which the logic raises a reference cycle after
* EN_RING rises and drops a reference cycle before EN_RING falls, so IN runs on either side of each EN edge. ENO is EN
* through a latch that is transparent only while IN is low (a clock-gating latch), so the enable the
* output sees changes only while the clock is low: when EN falls, a high pulse in progress completes and
* OUT stays low; when EN rises, OUT starts with a whole pulse. EN low holds OUT low whether IN runs or
* not; no static current once IN stops.
* Taper: RO's inverter (about 10 fF of drive) -> NAND2 (about 4 fF on IN) -> inverter (13 fF of input)
* -> 100 fF: an effort of about 3 and 8 a stage, edges near 150 ps at tt; the latch adds ~1.5 fF on IN.
.subckt outbuf VDD VSS EN IN OUT
* INB = not IN for the transmission gate's NMOS: minimum (it drives 0.3 um of gate)
XPI INB IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNI INB IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* latch: transmission gate EN -> ENO, on while IN is low (small: it charges ~5 fF within a clock half)
XTP ENO IN EN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XTN ENO INB EN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ENO keeper: ENOB = not ENO (minimum) and a weak inverter back (0.15/0.5 um, a fifth of the gate's drive)
* that holds ENO while IN is high and that EN overrides through the gate
XPF ENOB ENO VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNF ENOB ENO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPK ENO ENOB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XNK ENO ENOB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* NAND2 sized to drive the final inverter's 13 fF in about 60 ps; series NMOS about twice the PMOS
* strength so that both edges of nb match (duty); IN sees about 4 fF
XPA nb IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPB nb ENO VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNA nb IN nx VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XNB nx ENO VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
* final inverter: rise and fall near 150 ps into 100 fF at tt; P/N 2:1 for equal edges (duty)
XP2 OUT nb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XN2 OUT nb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* wire capacitance (undrawn): 1 fF on the internal nodes (short metal 1), 2 fF on IN (route from RO)
Cw1 nb VSS 1f
Cw2 nx VSS 0.5f
Cw3 IN VSS 2f
Cw4 ENO VSS 1f
Cw5 INB VSS 0.5f
Cw6 ENOB VSS 0.5f
.ends outbuf
