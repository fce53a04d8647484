.subckt vi_conv VDD VSS EN VREF
+ RNC0 RNC1 RNC2 RNC3 RNC4 RNC5 RNC6 RNC7 RNC8 RNC9 RNC10 RNC11 RNC12 RNC13 RNC14 RNC15
+ RNF0 RNF1 RNF2 RNF3 RNF4 RNF5 RNF6 RNF7 RNF8 RNF9 RNF10 RNF11 RNF12 RNF13 RNF14 RNF15
+ RP0 RP1 RP2 RP3 RP4 IFVC IOTA SENSE

* R_REF
* The amplifier holds the selected tap at V_REF, so I_REF = V_REF/(R_P + beta*R_N) with
* beta = (16k + j)/256.
* SENSE leaves the cell as the OTA's reference. The loop then balances V_H against the voltage that
* sets I_FVC, so the amplifier's offset and finite gain divide out of F, and with them their
* share of the supply sensitivity (D14).
* TC1 cancels at beta*R_N/R_P = 170/2300 = 0.074, and R_N/R_P = 0.147 puts that near mid code. With
* the transistors' drift the zero-slope code (0 to 85 C) is 148 (tt), 136 (ss) and 162 (ff), and the
* slope moves ~1.2 ppm/C a code.
* R_P: rppd, ~114 kOhm at tt (+170 ppm/C), shortened by what the fine trim adds at code 16
XRP RJ P5 VSS rppd w=0.5u l=222.45u
* R_P FINE TRIM
* Bit k is 2^k units of 48 ohm in series, in at RP_k high, between P(k+1) and P(k) with P0 = VSS.
* The width sets the unit at 0.039% of F at tt, 1.2% over the codes. The length is short enough that
* the kit's head resistance (TC1 -950 ppm/C, 15% of the unit) cancels the body's +170 ppm/C: +10
* ppm/C at tt, +24 at ss and -6 at ff from -40 to 125 C. A unit of rppd alone would move the trimmed
* TC by ~2 ppm/C across the codes.
XU4_0 P5 U4_1 VSS rppd w=9.5u l=1.5u
XU4_1 U4_1 U4_2 VSS rppd w=9.5u l=1.5u
XU4_2 U4_2 U4_3 VSS rppd w=9.5u l=1.5u
XU4_3 U4_3 U4_4 VSS rppd w=9.5u l=1.5u
XU4_4 U4_4 U4_5 VSS rppd w=9.5u l=1.5u
XU4_5 U4_5 U4_6 VSS rppd w=9.5u l=1.5u
XU4_6 U4_6 U4_7 VSS rppd w=9.5u l=1.5u
XU4_7 U4_7 U4_8 VSS rppd w=9.5u l=1.5u
XU4_8 U4_8 U4_9 VSS rppd w=9.5u l=1.5u
XU4_9 U4_9 U4_10 VSS rppd w=9.5u l=1.5u
XU4_10 U4_10 U4_11 VSS rppd w=9.5u l=1.5u
XU4_11 U4_11 U4_12 VSS rppd w=9.5u l=1.5u
XU4_12 U4_12 U4_13 VSS rppd w=9.5u l=1.5u
XU4_13 U4_13 U4_14 VSS rppd w=9.5u l=1.5u
XU4_14 U4_14 U4_15 VSS rppd w=9.5u l=1.5u
XU4_15 U4_15 Q4 VSS rppd w=9.5u l=1.5u
XU3_0 P4 U3_1 VSS rppd w=9.5u l=1.5u
XU3_1 U3_1 U3_2 VSS rppd w=9.5u l=1.5u
XU3_2 U3_2 U3_3 VSS rppd w=9.5u l=1.5u
XU3_3 U3_3 U3_4 VSS rppd w=9.5u l=1.5u
XU3_4 U3_4 U3_5 VSS rppd w=9.5u l=1.5u
XU3_5 U3_5 U3_6 VSS rppd w=9.5u l=1.5u
XU3_6 U3_6 U3_7 VSS rppd w=9.5u l=1.5u
XU3_7 U3_7 Q3 VSS rppd w=9.5u l=1.5u
XU2_0 P3 U2_1 VSS rppd w=9.5u l=1.5u
XU2_1 U2_1 U2_2 VSS rppd w=9.5u l=1.5u
XU2_2 U2_2 U2_3 VSS rppd w=9.5u l=1.5u
XU2_3 U2_3 Q2 VSS rppd w=9.5u l=1.5u
XU1_0 P2 U1_1 VSS rppd w=9.5u l=1.5u
XU1_1 U1_1 Q1 VSS rppd w=9.5u l=1.5u
XU0_0 P1 Q0 VSS rppd w=9.5u l=1.5u
* trim switches: bit k conducts through its units and M_Tk, or through its bypass M_Bk
* One switch of each bit carries I_REF at every code, so R_on never enters a step and adds the same
* 19 ohm to every code (0.016% of R_REF, +0.017 %/V, +0.3 ppm/C at tt). The trim sits at VSS, where
* the gates see the whole VDD.
* The on switches' gate current (0.04 uA at tt, 0.2 uA at ff 1.26 V, 0.4 uA at ff 125 C) flows to
* VSS through the bits below, which makes them heavier. The widths therefore taper towards the top,
* where a gate's current crosses the most weight, and hold the DNL of code 16 near 0.1 LSB at ff
* (F94). L stays at the minimum, because this NMOS leaks more at longer L and gate current times
* R_on grows as L squared. Off bypasses leak across their bits at 125 C, 4 ohm at most (bit 4, ff).
XT4 Q4 GT4  P4  VSS sg13_lv_nmos w=80u l=0.13u ng=8
XB4 P5 GB4 P4  VSS sg13_lv_nmos w=80u l=0.13u ng=8
XT3 Q3 GT3  P3  VSS sg13_lv_nmos w=120u l=0.13u ng=12
XB3 P4 GB3 P3  VSS sg13_lv_nmos w=120u l=0.13u ng=12
XT2 Q2 GT2  P2  VSS sg13_lv_nmos w=180u l=0.13u ng=18
XB2 P3 GB2 P2  VSS sg13_lv_nmos w=180u l=0.13u ng=18
XT1 Q1 GT1  P1  VSS sg13_lv_nmos w=300u l=0.13u ng=30
XB1 P2 GB1 P1  VSS sg13_lv_nmos w=300u l=0.13u ng=30
XT0 Q0 GT0  VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
XB0 P1 GB0 VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
* switch gate drive: GT_k = EN and RP_k, GB_k = EN and not RP_k, minimum static gates
* EN low opens every trim switch, because the on switches' gate current (40 nA at tt, 130 nA at ff)
* would otherwise stay on VDD and the code lines while the converter is off.
* M_PD holds the foot of R_P at VSS while EN is low. With the string open, RTOP and SENSE floated up
* to ~0.47 V on leakage at ff -40 C and drew 5 uA through the OTA-side load of benches/vi_conv.sp (F95).
* At 1 um its leakage across the trim at 125 C is below 1 nA, a 35 MOhm shunt on 1.5 kOhm.
XPD P5 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP0 RPN0 RP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 RPN0 RP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP0A NT0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTP0B GT0 RPN0 NT0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTN0A GT0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN0B GT0 RPN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP0A NB0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP0B GB0 RP0 NB0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN0A GB0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN0B GB0 RP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP1 RPN1 RP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 RPN1 RP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP1A NT1 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTP1B GT1 RPN1 NT1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTN1A GT1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN1B GT1 RPN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP1A NB1 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP1B GB1 RP1 NB1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN1A GB1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN1B GB1 RP1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP2 RPN2 RP2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 RPN2 RP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP2A NT2 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTP2B GT2 RPN2 NT2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTN2A GT2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN2B GT2 RPN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP2A NB2 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP2B GB2 RP2 NB2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN2A GB2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN2B GB2 RP2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP3 RPN3 RP3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 RPN3 RP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP3A NT3 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTP3B GT3 RPN3 NT3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTN3A GT3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN3B GT3 RPN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP3A NB3 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP3B GB3 RP3 NB3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN3A GB3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN3B GB3 RP3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XIP4 RPN4 RP4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN4 RPN4 RP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP4A NT4 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTP4B GT4 RPN4 NT4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XTN4A GT4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XTN4B GT4 RPN4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP4A NB4 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP4B GB4 RP4 NB4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN4A GB4 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBN4B GB4 RP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* R_N: 16 coarse segments of rhigh (-2300 ppm/C), 1046 ohm each at tt 27 C, T0 = RJ and T16 = RTOP
XN0  RJ  T1  VSS rhigh w=2u l=1.363u
XN1  T1  T2  VSS rhigh w=2u l=1.363u
XN2  T2  T3  VSS rhigh w=2u l=1.363u
XN3  T3  T4  VSS rhigh w=2u l=1.363u
XN4  T4  T5  VSS rhigh w=2u l=1.363u
XN5  T5  T6  VSS rhigh w=2u l=1.363u
XN6  T6  T7  VSS rhigh w=2u l=1.363u
XN7  T7  T8  VSS rhigh w=2u l=1.363u
XN8  T8  T9  VSS rhigh w=2u l=1.363u
XN9  T9  T10 VSS rhigh w=2u l=1.363u
XN10 T10 T11 VSS rhigh w=2u l=1.363u
XN11 T11 T12 VSS rhigh w=2u l=1.363u
XN12 T12 T13 VSS rhigh w=2u l=1.363u
XN13 T13 T14 VSS rhigh w=2u l=1.363u
XN14 T14 T15 VSS rhigh w=2u l=1.363u
XN15 T15 RTOP VSS rhigh w=2u l=1.363u
* coarse switches: RNC_k puts the ends of segment k on buses A and B
* They carry only the fine string's ~9 nA (0.2% of I_REF), ~25 uV at 1 um, 0.08 of a fine step. At
* 4 um the share of R_on that moves with VDD leaves I_FVC/V_REF at -0.07 %/V at ss. Off switches leak
* into A and B at 125 C, about 160 uV through a quarter of R_I at most.
XCA0  RJ   RNC0  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB0  T1   RNC0  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA1  T1   RNC1  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB1  T2   RNC1  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA2  T2   RNC2  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB2  T3   RNC2  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA3  T3   RNC3  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB3  T4   RNC3  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA4  T4   RNC4  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB4  T5   RNC4  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA5  T5   RNC5  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB5  T6   RNC5  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA6  T6   RNC6  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB6  T7   RNC6  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA7  T7   RNC7  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB7  T8   RNC7  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA8  T8   RNC8  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB8  T9   RNC8  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA9  T9   RNC9  A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB9  T10  RNC9  B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA10 T10  RNC10 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB10 T11  RNC10 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA11 T11  RNC11 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB11 T12  RNC11 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA12 T12  RNC12 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB12 T13  RNC12 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA13 T13  RNC13 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB13 T14  RNC13 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA14 T14  RNC14 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB14 T15  RNC14 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCA15 T15  RNC15 A VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCB15 RTOP RNC15 B VSS sg13_lv_nmos w=4u l=0.13u ng=1
* fine string: 16 units of rhigh, 575 kOhm in all (550 times a segment), from A to B
* It loads the selected segment by 0.2% of its value, 2 ohm of R_REF.
XI0  A   F1  VSS rhigh w=0.5u l=11u
XI1  F1  F2  VSS rhigh w=0.5u l=11u
XI2  F2  F3  VSS rhigh w=0.5u l=11u
XI3  F3  F4  VSS rhigh w=0.5u l=11u
XI4  F4  F5  VSS rhigh w=0.5u l=11u
XI5  F5  F6  VSS rhigh w=0.5u l=11u
XI6  F6  F7  VSS rhigh w=0.5u l=11u
XI7  F7  F8  VSS rhigh w=0.5u l=11u
XI8  F8  F9  VSS rhigh w=0.5u l=11u
XI9  F9  F10 VSS rhigh w=0.5u l=11u
XI10 F10 F11 VSS rhigh w=0.5u l=11u
XI11 F11 F12 VSS rhigh w=0.5u l=11u
XI12 F12 F13 VSS rhigh w=0.5u l=11u
XI13 F13 F14 VSS rhigh w=0.5u l=11u
XI14 F14 F15 VSS rhigh w=0.5u l=11u
XI15 F15 B   VSS rhigh w=0.5u l=11u
* fine switches: RNF_j joins tap F_j to SENSE, minimum NMOS
* They carry only the amplifier's gate current, so their R_on never enters I_REF.
XF0  A   RNF0  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF1  F1  RNF1  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF2  F2  RNF2  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF3  F3  RNF3  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF4  F4  RNF4  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF5  F5  RNF5  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF6  F6  RNF6  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF7  F7  RNF7  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF8  F8  RNF8  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF9  F9  RNF9  SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF10 F10 RNF10 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF11 F11 RNF11 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF12 F12 RNF12 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF13 F13 RNF13 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF14 F14 RNF14 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XF15 F15 RNF15 SENSE VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* estimated wiring (undrawn): the buses run along the string, about 60 um each
Cwa A VSS 12f
Cwb B VSS 12f
Cws SENSE VSS 4f   $ tap bus only, the run to the OTA is the top level's

* AMPLIFIER
* Two-stage Miller amplifier, biased from its own output VG, which also drives M_R, M_O, M8 and M_BI.
* With EN low the converter draws ~2 nA at tt.
* stage 1 pair: PMOS, as V_REF ~0.6 V leaves the tail ~0.2 V of room at 1.14 V and -40 C
* M1 and M2 are in deep weak inversion at ~45 nA each, and 8 um2 gives sigma(Vos) ~1.5 mV.
XM1 D1 VREF  TL VDD sg13_lv_pmos w=8u l=1u ng=1
XM2 X  SENSE TL VDD sg13_lv_pmos w=8u l=1u ng=1
* NMOS mirror: narrow and long (~3 uA/sq), so X = Vgs(M3) stays above 0.2 V at ff 125 C and M4
* stays saturated
XM3 D1 D1 S6 VSS sg13_lv_nmos w=0.15u l=8u ng=1
XM4 X  D1 S6 VSS sg13_lv_nmos w=0.15u l=8u ng=1
* tail: W/L of M_R / 53 on VG, ~0.09 uA, a small gm1 for a slow, stable loop
* Because it follows VG, the tail grows after the start-up overshoot and stage 1 slews back in ~5 us.
XM5 TL VG VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* stage 2: M6 at ~20x M3's current and W/L, so the same Vgs and little systematic offset
* M_E2 opens both stages' NMOS sources while EN is low. Its ~5 mV drop is common to the mirror and M6.
XM6 VG X  S6  VSS sg13_lv_nmos w=3u l=8u ng=20
XME2 S6 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* stage-2 load: 4x M_B4 of the beta multiplier, ~1 uA
* It must not follow VG. A pull-up that follows VG is a diode on VG, and a pull-down latches at high
* current.
XM7 VG VPB VDD VDD sg13_lv_pmos w=4u l=4u ng=4
* Miller compensation X to VG: C_C 5 pF with R_Z ~100 kOhm in series
* R_REF (~130 kOhm) and ~0.5 pF of rhigh and tap switches put a pole at ~2.5 MHz at RTOP, and the gain
* beyond the amplifier is gm_R*R_REF ~ 9. Unity gain is therefore kept near 0.5 MHz (gm1 ~1.4 uS), and
* R_Z's zero at ~0.3 MHz gives back the phase of the RTOP and VG poles. R_Z > 1/gm6 (~35 kOhm) also
* moves the Miller zero into the left half plane.
* Loop broken at VG: unity gain 0.2 to 1.5 MHz, PM 61 to 80 deg, GM 7.7 to 18 dB (least at ff -40 C).
XCC X XZ cap_cmim w=58u l=58u
XRZ XZ VG VSS rppd w=0.5u l=200u

* CURRENT SOURCES
* M_R and M_O: equal, so IFVC = I_REF, moderate inversion at 4.8 uA (Vsd(sat) ~0.1 V)
* L 2 um for their output conductance, because this PMOS's ro is poor at short L.
XMR DR VG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMO DO VG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* cascodes: 8 fingers of 8 um near weak inversion for a small Vsd(sat), so IFVC reaches 0.8 V at 1.14 V
* The replica M10 has the same 8 um fingers, because this PMOS's |Vth| moves ~0.16 V between an 8 um
* and a 64 um finger.
XMRC RTOP VCP DR VDD sg13_lv_pmos w=64u l=2u ng=8
XMOC IFVC VCP DO VDD sg13_lv_pmos w=64u l=2u ng=8
* cascode bias VCP: the replica M10 over R_C from VDD, fed with I_C ~ I_REF/8 through M8, M9 and M11
* The cascodes then hold DO and DR at VDD - I_C*R_C whatever their threshold. M_O's Vsd of ~0.2 V
* (~V_REF*R_C/(8*R_REF)) is nearly flat over temperature and corners, and there the output resistance
* is best at both temperature ends with VCAP up to 0.8 V at 1.14 V.
XM8 NB VG VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM9 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XRC VDD RCN VSS rppd w=0.5u l=420u
XM10 VCP VCP RCN VDD sg13_lv_pmos w=8u l=2u ng=1
XM11 VCP NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* START-UP AND ENABLE
* M_S1 pulls VG down while RTOP < VREF - Vt. Once I_REF flows, RTOP >= V(SENSE) = VREF and it is off.
* Narrow and long: ~1 uA to start, pA when off (Vgs <= 0, body effect at Vsb ~ 0.6 V).
XMS1 VG VREF RTOP VSS sg13_lv_nmos w=0.3u l=2u ng=1
* M_E1: EN low pulls VG to VDD, L 0.5 um for low leakage at 125 C
XME1 VG EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
* M_E3 holds X at VDD while EN is low, with no current because M_E2 has opened the NMOS sources.
* At EN rising X follows VG through C_C to M6's threshold, so stage 1 starts near its working point.
XME3 X EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* IOTA BETA MULTIPLIER
* M_B1 1x (W/L = 1 at 0.27 uA, ~0.14 uA/sq: weak to moderate inversion), M_B2 8x as 8 fingers of
* M_B1, both L = 4 um. With the bulk at VSS, I_B ~ Vt*ln(8)/R_B, and an NMOS carrying I_B at M_B1's
* density has gm = I_B/(n*Vt) = ln(8)/(n*R_B), so the OTA's G_m follows R_B more than the process.
* M_B1 and M_B2 at 16 um2 a unit, because their VT difference adds straight to Vt*ln(8).
XMB1 NBM NBM VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMB2 DB2 NBM SB  VSS sg13_lv_nmos w=32u l=4u ng=8
* M_B6: cascode on V_REF, W/L 2 near weak inversion (Vgs ~0.3 V), so that M_B2 keeps a V_DS of 0.22 V
* or more at every corner. At W/L 0.025 it left M_B2 in triode at ss (V_DS 30 to 40 mV), and IOTA and
* G_m came out 26% low at ss against tt (F92). M_B2's drain now sits up to 0.37 V above M_B1's, and
* its drain conductance adds 11 to 17 mV to Vt*ln(8) over the corners at 27 C.
XMB6 VPB VREF DB2 VSS sg13_lv_nmos w=4u l=2u ng=1
* R_B: rppd, I_B ~ 0.27 uA at tt 27 C
* Its length centres the loop's bandwidth between ss at 125 C and ff at -40 C, where I_B is 0.32 and
* 0.25 uA.
XRB SB VSS VSS rppd w=0.5u l=500u
* PMOS mirror: long, because the Vds of M_B3 and the diode M_B4 differ by ~0.4 V
XMB3 NBM VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMB4 VPB VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* IOTA: 1:1 copy of I_B into the OTA's IB diode
XMB5 IOTA VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* seed: a few nA from VG (0.15/20 um against M_R's 16/2 um), which moves I_B by ~1%
XMBI NBM VG VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
* enable: EN low pulls VPB to VDD, because the multiplier is bistable without it
XMBE VPB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends vi_conv
