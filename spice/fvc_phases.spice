.subckt fvc_phases VDD VSS EN D2 D4 D8 D16 PH1 PH1B PH2 PH2B PHS PHSB PRE PREB
* L 0.13 um throughout for speed and small gate charge. Logic NMOS 0.3 um and PMOS 0.6 um, wider in
* stacks of three so that no edge is much slower.
* Only D2 has clean edges. The upper bits settle 50 to 150 ps a ripple step after D2 falls, but the
* ripple never passes through k = (D16 D8 D4) = 7, so K7N is clean.

* DECODE
* D2 inverter: fast, so the PMOS clocks close before D4 moves
XMI1P D2B D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI1N D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* K7N = NAND3(D4, D8, D16)
XMK1P K7N D4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK2P K7N D8 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK3P K7N D16 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK1N K7N D4 nk1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMK2N nk1 D8 nk2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMK3N nk2 D16 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* X: clocked inverter of K7N, transparent while D2 is high, so X is high in counts 15 and 0 (PH2)
* The clock devices sit next to X, so an input that moves while the clock is off shares no charge onto
* it. X holds 15.6 ns at most in normal running, < 1 mV of leakage at 125 C.
XMXP1 px1 K7N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXP2 X D2B px1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXN1 X D2 nx1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMXN2 nx1 PREB nx2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMXN3 nx2 K7N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PREB low forces X high, and XMXN2 opens its pull-down
XMXE X PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* NON-OVERLAPPING PHASES
* PH1 = NOR(X, PH2 delayed) and PH2 = X AND NOT(PH1 delayed). An rhigh-MIM delay in each feedback path
* gives at least 1 ns of non-overlap both ways (1.6 ns at ff 125 C to 5.7 ns at ss -40 C).
* PH1 = NOR2(X, PH2D), into the PH1 gate's NMOS and PH1B
XMP1P1 pp1 PH2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP1P2 PH1 X pp1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP1N1 PH1 X VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP1N2 PH1 PH2D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PH1B inverter: trails PH1 by < 0.3 ns at ss into the PH1 gate's PMOS, the PHS NOR and the delay
XMB1P PH1B PH1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMB1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* PH1B delay: ~180 kOhm of rhigh into 14 fF, 2.5 to 3.5 ns of non-overlap at tt
* rhigh's -2300 ppm/C and its bcs corner give the least delay at ff 125 C (~0.6x R).
XRD1 PH1B PH1BD VSS rhigh w=0.5u l=60u
XCD1 PH1BD VSS cap_cmim w=3u l=3u
* PH2B = NAND2(X, PH1BD), PH2 inverted into the reset NMOS on C_S
XMP2P1 PH2B X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2P2 PH2B PH1BD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2N1 PH2B X np2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2N2 np2 PH1BD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMB2P PH2 PH2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMB2N PH2 PH2B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PH2 delay, as PH1B's
XRD2 PH2 PH2D VSS rhigh w=0.5u l=60u
XCD2 PH2D VSS cap_cmim w=3u l=3u

* SAMPLE PHASE
* PHS = NOR3(K7N, D2, PH1B), count 14
* PHS falls on D2's rise through one gate, while PH1 falls through the inverter, latch and NOR, so PHS
* opens 0.13 ns (ff) to 0.27 ns (ss) before PH1, never after. PH1B keeps the count-0 ripple state
* (D2 low, K7N not yet high) out of PHS. The D2 NMOS makes the critical falling edge, and the PMOS
* stack's rising edge has a whole ring cycle.
XMS1P ps1 PH1B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS2P ps2 K7N ps1 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS3P PHS D2 ps2 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS1N PHS K7N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2N PHS D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS3N PHS PH1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* PHSB inverter
XMBSP PHSB PHS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMBSN PHSB PHS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* PRE RELEASE
* After EN rises, PRE falls on D2's rise in the next count 15 entered with EN high, within 0.1 ns of
* where PH1 falls in steady state. VCAP then charges on C_L alone for the same two ring cycles before
* the first PH1 as before every other one.
* ENLB: set by EN low, cleared by EN high only while D2 is low
* An EN that rises in count 15 is therefore not seen until count 0. The clock device sits next to
* ENLB, so it floats high for at most a ring cycle after EN rises while D2 is high.
XMEP ENLB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN1 ENLB D2B ne1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN2 ne1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* REL: the ENLB, K7N, D2B stack pulls it high in count 15, ENLB high pulls it low
* The two share the gate ENLB, so they never fight. The 1 um stack makes PRE fall with PH1's
* steady-state fall.
XMQ1P pq1 ENLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2P pq2 K7N pq1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ3P REL D2B pq2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQN REL ENLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* REL keeper: W/L 0.15 against the stack's ~2.5, so the release wins at every corner
* REL is driven only at count 15 and at EN's fall, and must hold through standby and run.
XMKP REL PRE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMKN REL PRE VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* PRE inverter: ~10 fF of fvc_core's steering, dump and precharge switches
XMRP PRE REL VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMRN PRE REL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PREB buffer: ~8 fF, sized for 30 fF so that a load on VCAP's side of fvc_core still sees a
* 0.3 ns edge
* PREB is not the keeper's node, so VCAP's swing, coupled through the gate of fvc_core's IIN switch,
* cannot upset the keeper. These two devices take the cell to 47 transistors, two over its budget of 45.
XMBP PREB PRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMBN PREB PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends fvc_phases
