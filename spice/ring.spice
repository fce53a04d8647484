.subckt ring VDD VSS EN VCNTRL BAND0 BAND1 RO
* Start a deck with EN low and raise it. With EN high at t = 0 the DC solution is the ring's balanced,
* non-oscillating point.

* TUNING
* degeneration: 2.0 kOhm rppd (7.9 sq, low TC), 3.3 um wide for the 90 uA lock current
* Its ~0.17 V at lock lowers K_vco from ~20 F/V for a bare weak-inversion PMOS to ~3 F/V, because
* K/F ~ 0.8/(I*(R + 1/gm)).
XRS VDD vs VSS rppd w=3.3u l=26u
* pass PMOS: long for low flicker (it is the ring's flicker source), wide to carry the lock current
* near VSG = 0.45 V with 0.17 V left for the degeneration
XMP vd VCNTRL vs VDD sg13_lv_pmos w=270u l=1u ng=30

* STOP AND RESTART
* supply switch: ~40 mV at the lock current against ~0.4 V of saturation headroom on the pass PMOS
* It sits on the drain side and opens once the ring has stopped, so the decap holds VRING near its
* running value. Off, its VSG is 0 or less.
XSW VRING G vd VDD sg13_lv_pmos w=20u l=0.13u ng=4
* bucket: 1.2 pF on VRING while running, emptied to VSS while stopped
* At the restart it takes back the charge that the pass device's drain (~0.8 pF) gathers at VDD
* during the stop. It is sized for ff (first pulse ~105%), so at tt and ss the first pulse comes out
* ~25% long at VCNTRL = 0.63 V.
* XBS and XBD break before make by themselves (XBS off at G > VRING - |Vtp| ~ 0.2 V, XBD on at
* G > ~0.4 V). XBS 40 um shares within ~1 ns at VSG = VRING (~0.6 V, weakest at ff -40 C), as fast as
* the drain node dumps. XBD empties the bucket in a few ns.
XBS cb G VRING VDD sg13_lv_pmos w=40u l=0.13u ng=8
XBD cb G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCB cb VSS cap_cmim w=28.3u l=28.3u
* VRING decap: 5 pF, pole ~19 MHz with the ring's ~0.6 mS, well above the loop's 3 MHz
* Ripple at 5x the ring frequency is ~20 mV pp at tt.
XCD VRING VSS cap_cmim w=58u l=58u

* STAGES
* stage 1: NAND2 with ENL, XN1E twice as wide so that n1 falls like the other stages
* XP1E only keeps n1 while stopped. At 0.15/2 um (~1 uA at VSG 0.6 V, far above XN1E's off leakage at
* 125 C) it lifts n1 by only a few tens of mV when ENL falls while n1 is low, before n5 falls and XP1
* makes the real edge.
XP1 n1 n5 VRING VRING sg13_lv_pmos w=13.2u l=0.26u ng=4
XP1E n1 ENL VRING VRING sg13_lv_pmos w=0.15u l=2u ng=1
XN1 n1 n5 x1 VSS sg13_lv_nmos w=13.2u l=0.26u ng=4
XN1E x1 ENL VSS VSS sg13_lv_nmos w=13.2u l=0.26u ng=4
* stages 2 to 5: L 0.26 um for lower flicker, PMOS twice the NMOS for equal edges at VRING ~0.6 V
* Their strength puts 64 MHz at VRING ~0.6 V with the node loads below.
XP2 n2 n1 VRING VRING sg13_lv_pmos w=13.2u l=0.26u ng=4
XN2 n2 n1 VSS VSS sg13_lv_nmos w=6.6u l=0.26u ng=2
XP3 n3 n2 VRING VRING sg13_lv_pmos w=13.2u l=0.26u ng=4
XN3 n3 n2 VSS VSS sg13_lv_nmos w=6.6u l=0.26u ng=2
XP4 n4 n3 VRING VRING sg13_lv_pmos w=13.2u l=0.26u ng=4
XN4 n4 n3 VSS VSS sg13_lv_nmos w=6.6u l=0.26u ng=2
XP5 n5 n4 VRING VRING sg13_lv_pmos w=13.2u l=0.26u ng=4
XN5 n5 n4 VSS VSS sg13_lv_nmos w=6.6u l=0.26u ng=2
* node loads: ~115 fF MIM each, with ~95 fF of devices and drawn wiring
* Sized so that band 0 of the extracted ring at VPRE = VDD/2 and 27 C runs 13.7% above 64 MHz at ss
* (72.8 MHz), with band 3 12.2% below it at ff (D13).
XC1 n1 VSS cap_cmim w=8.7u l=8.7u
XC2 n2 VSS cap_cmim w=8.7u l=8.7u
XC3 n3 VSS cap_cmim w=8.7u l=8.7u
XC4 n4 VSS cap_cmim w=8.7u l=8.7u
XC5 n5 VSS cap_cmim w=8.7u l=8.7u

* BANDS
* Band codes 0 (fastest) to 3 give about 1 : 1.52 : 2.31 : 3.51 of node capacitance, equal steps so that
* lock lies within about 0.07 V above VPRE in the band that calibration keeps. The drawn wiring
* narrows the extracted steps to about 1 : 1.48 : 2.22 : 3.30 of frequency at tt. The edge
* asymmetries that the caps add cancel at the tapped node n3, since each set loads n4 as much as n5
* and n1 as much as n2.
* BAND0: +270 fF on n4 and n5
XCA4 n4 ba4 cap_cmim w=13.4u l=13.4u
XCA5 n5 ba5 cap_cmim w=13.4u l=13.4u
* BAND1: +340 fF on n1, n2, n4 and n5
XCB1 n1 bb1 cap_cmim w=15.1u l=15.1u
XCB2 n2 bb2 cap_cmim w=15.1u l=15.1u
XCB4 n4 bb4 cap_cmim w=15.1u l=15.1u
XCB5 n5 bb5 cap_cmim w=15.1u l=15.1u
* BAND0 and BAND1: +175 fF on n1, n2, n4 and n5, so that code 3 is a step as large as the others
XCZ1 n1 bz1 cap_cmim w=10.8u l=10.8u
XCZ2 n2 bz2 cap_cmim w=10.8u l=10.8u
XCZ4 n4 bz4 cap_cmim w=10.8u l=10.8u
XCZ5 n5 bz5 cap_cmim w=10.8u l=10.8u
* band switches: Ron ~300 ohm, Ron*C ~0.1 ns against a 1.6 ns stage delay
* Off, the MIM's bottom plate floats on ~3 fF of junction.
XSA4 ba4 BAND0 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSA5 ba5 BAND0 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSB1 bb1 BAND1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSB2 bb2 BAND1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSB4 bb4 BAND1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSB5 bb5 BAND1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSZ1 bz1 BZ VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSZ2 bz2 BZ VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSZ4 bz4 BZ VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
XSZ5 bz5 BZ VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=1
* BZ = BAND0 and BAND1: NAND2 and inverter at small sizes, since the band changes only at calibration
XZP0 bzn BAND0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XZP1 bzn BAND1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XZN0 bzn BAND0 zx VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZN1 zx BAND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XZPI BZ bzn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XZNI BZ bzn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* LEVEL RESTORE
* tap inverter: fast into ~6 fF, so its delay stays a small share of the period as VRING falls
* It loads n3 by ~3 fF against ~400 fF.
XPT n3b n3 VRING VRING sg13_lv_pmos w=1u l=0.26u ng=1
XNT n3b n3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u ng=1
* DCVSL latch on VDD: its NMOS see only the ring's swing (down to ~0.5 V), and its PMOS gates are at 0
* or VDD. The PMOS are weak so that the NMOS win at ss -40 C with VRING ~0.5 V.
XNL a n3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNR b n3b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XPL a b VDD VDD sg13_lv_pmos w=0.22u l=0.5u ng=1
XPR b a VDD VDD sg13_lv_pmos w=0.22u l=0.5u ng=1
* output inverter: ~100-150 ps edges into ~15 fF of div16, outbuf and routes
* It is NMOS-heavy (trip point ~0.4 VDD) to cut b's slow rising edge short, which moves the duty by
* about -1.6%.
XPO RO b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNO RO b VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1

* ENABLE
* ENL rises with EN at once but falls only while RO is high, and then it only cuts n1's pull-down.
* The RO pulse in progress completes, and the ring stops with n1, n3, n5 high and RO low.
* latch: ENLB = not(EN or (ENL and not RO))
* Its low state is held dynamically only in the RO-low half-cycle in which EN fell. XLP2 on b is
* small (~0.4 fF on b's ~8 fF). XLP1 and XLP3 are wide enough to keep ENLB high while it feeds G.
XLN ENLB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XLP1 lm EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XLP2 ENLB b lm VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XLP3 ENLB ENL lm VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* ENL inverter: the NMOS pulls XN1E's ~40 fF of gate down in ~0.1 ns, ahead of n1's next fall
* (2.5 stage delays at the least). The rise only restarts the ring.
XIP ENL ENLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XIN ENL ENLB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* switch gate: G = ENLB passed while RO is low, pulled low while ENL is high
* The switches open at the first RO fall after ENL falls, once the last high pulse is complete. XGP is
* long (~20 uA) so that charging ~0.15 pF of gate on G does not pull ENLB down. XGN closes the
* switches within ~0.5 ns of ENL rising. G floats low only during the last RO-high half-cycle.
XGP G RO ENLB VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XGN G ENL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ring
