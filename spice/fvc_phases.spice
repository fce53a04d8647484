* fvc_phases: non-overlapping phases of the FVC, decoded from the ripple counter div16.
*
* Count n = (D16 D8 D4 D2) increments on every rising ring edge; k = (D16 D8 D4) = n/2.
* Only D2 has clean edges; the upper bits settle 50-150 ps per ripple step after D2 falls,
* and the ripple only clears bits before the one final rise (7 -> 6 -> 4 -> 0 -> 8), so the
* all-ones state k = 7 is never passed through transiently: K7N = NAND(D4,D8,D16) is clean.
*   X    = K7N inverted, latched while D2 is high (clocked inverter, transparent in the odd
*          counts, when D4..D16 are still): high in counts 15 and 0 = the PH2 (reset) region.
*          PREB low (EN low, or EN high before the first count 15) forces X high and opens the
*          latch's pull-down.
*   PH1  = NOR(X, PH2 delayed), PH2 = X AND NOT(PH1 delayed): >= 1 ns non-overlap both ways
*          (1.6 ff 125 C .. 5.7 ss -40 C ns), set by an rhigh-MIM RC in each feedback path (no
*          transistors, almost no power). PH2 is 28-29 ns, PH1 216 ns at 64 MHz.
*   PHS  = NOR(K7N, D2, PH1B): count 14, the last ring cycle of PH1. It falls on D2's rising
*          edge through one gate; PH1 falls on the same edge through INV, latch and NOR, so PHS
*          opens 2 gate delays (0.13 ff .. 0.27 ss ns) before PH1, never after. Gating by PH1B
*          keeps the count-0 ripple state (D2 low, K7N not yet high) out of PHS.
*   PRE  = NOT REL, PREB = NOT PRE. ENLB is high while EN is low and is pulled low in the
*          first even count after EN rises (D2 low), so an EN that rises in count 15 is not
*          seen until count 0. REL is pulled high in count 15 (D2 high, k = 7) once ENLB is
*          low, and pulled low by ENLB high; a weak keeper holds it in between. PREB low
*          forces X high (PH2 on, PH1 and PHS off).
* After EN rises, PRE falls on D2's rise in the next count 15 entered with EN high, within
* 0.1 ns of where PH1 falls in steady state, so VCAP charges on C_L alone for the same two ring
* cycles before the first PH1 as before every other one. Nothing flows at DC (the keeper only
* fights the release and EN's fall).
* Transistors: 47 (budget 45). The two over it buffer PREB: PREB is not the keeper's node, so
* VCAP's swing, coupled through the gate of fvc_core's IIN switch, cannot move it.
* Power 1.3-1.7 uW.
* Sizes: L = 0.13 um everywhere (speed, small gate charge); logic NMOS 0.3 um, PMOS 0.6 um
* (PMOS ~2x weaker); stacks of three get wider devices so that no edge is much slower.
.subckt fvc_phases VDD VSS EN D2 D4 D8 D16 PH1 PH1B PH2 PH2B PHS PHSB PRE PREB
* --- D2 inverted, for the latch's PMOS clock and PRE's release: fast, so the PMOS side
* closes before D4 moves
XMI1P D2B D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMI1N D2B D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- K7N = NAND3(D4, D8, D16): clean (k = 7 is never a ripple transient)
XMK1P K7N D4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK2P K7N D8 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK3P K7N D16 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMK1N K7N D4 nk1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMK2N nk1 D8 nk2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMK3N nk2 D16 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* --- X: clocked inverter of K7N, transparent while D2 is high; clock devices next to X so
* that the input moving while the clock is off does not share charge onto X. X holds 15.6 ns
* at most in normal run (leakage of a few fF node: < 1 mV at 125 C).
XMXP1 px1 K7N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXP2 X D2B px1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXN1 X D2 nx1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMXN2 nx1 PREB nx2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMXN3 nx2 K7N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* PREB low: X forced high (its pull-down is opened by XMXN2)
XMXE X PREB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* --- PH1 = NOR2(X, PH2D); drives the PH1 TG's NMOS gate and PH1B
XMP1P1 pp1 PH2D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP1P2 PH1 X pp1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMP1N1 PH1 X VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMP1N2 PH1 PH2D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PH1B = INV(PH1); drives the PH1 TG's PMOS, the PHS NOR's 3 um PMOS, the PRE latch and the
* RC (~15 fF): sized so PH1B trails PH1 by < 0.3 ns at ss
XMB1P PH1B PH1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMB1N PH1B PH1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* PH1B delayed: rhigh ~180 kOhm (w 0.5 l 60: 1360 ohm/sq) with 14 fF MIM (the gate's switching
* point sets the delay, 2.5-3.5 ns of non-overlap at tt). rhigh's -2300 ppm/C and its
* corners give the least at ff, 125 C (bcs and hot: ~0.6x R): l = 50 um left 1.34 ns there.
XRD1 PH1B PH1BD VSS rhigh w=0.5u l=60u
XCD1 PH1BD VSS cap_cmim w=3u l=3u
* --- PH2B = NAND2(X, PH1BD); PH2 = INV(PH2B) drives the reset NMOS on C_S
XMP2P1 PH2B X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2P2 PH2B PH1BD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2N1 PH2B X np2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2N2 np2 PH1BD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMB2P PH2 PH2B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMB2N PH2 PH2B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PH2 delayed: same RC as PH1B's
XRD2 PH2 PH2D VSS rhigh w=0.5u l=60u
XCD2 PH2D VSS cap_cmim w=3u l=3u
* --- PHS = NOR3(K7N, D2, PH1B): count 14. PHS drives ~30 fF (fvc_core's 6 um PHS NMOS and
* 3 um dummy PMOS): the D2 NMOS, which makes the critical falling edge, is 2 um; the PMOS
* stack of three is 3 um (the rising edge has a whole ring cycle).
XMS1P ps1 PH1B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS2P ps2 K7N ps1 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS3P PHS D2 ps2 VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMS1N PHS K7N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2N PHS D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS3N PHS PH1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* PHSB = INV(PHS): ~25 fF (4.8 um PMOS of the PHS TG, 3 um dummy NMOS); strong PMOS so that
* the TG's PMOS half opens within ~0.1 ns of its NMOS half
XMBSP PHSB PHS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMBSN PHSB PHS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- ENLB: EN low sets it (static); EN high clears it only while D2 is low. The clock device
* sits next to ENLB, so EN rising while D2 is high shares no charge onto it; it then floats
* high until the next ring edge (the ring restarts with EN, so at most a ring cycle).
XMEP ENLB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN1 ENLB D2B ne1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN2 ne1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- REL: stack of ENLB, K7N, D2B pulls it high in count 15 (clock device next to REL);
* ENLB high pulls it low. The stack and the pull-down share the gate ENLB, so they never
* fight; the stack is 1 um so that PRE falls with PH1's steady-state fall (within 0.1 ns).
XMQ1P pq1 ENLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2P pq2 K7N pq1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ3P REL D2B pq2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQN REL ENLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* keeper: REL is driven only at the edges (count 15, EN falling) and must hold through
* standby and run; W/L 0.15 against the stack's ~2.5, so the release wins at every corner
XMKP REL PRE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMKN REL PRE VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
* PRE = INV(REL): ~10 fF (IIN steering, dump and precharge switches of fvc_core)
XMRP PRE REL VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMRN PRE REL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* PREB = INV(PRE): the IIN TG's NMOS in fvc_core and X's forcing devices (~8 fF); sized
* for 30 fF so that a load on VCAP's side of fvc_core still sees an edge under 0.3 ns
XMBP PREB PRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMBN PREB PRE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends fvc_phases
