* vi_conv: self-biased V-I converter, I_REF = V_REF / (R_P + beta*R_N), and the constant-gm bias IOTA.
* Ports: VDD VSS EN VREF RNC0..RNC15 RNF0..RNF15 IFVC IOTA
*
* R_REF: R_P (rppd, +170 ppm/C) from VSS to node RJ, then R_N (rhigh, -2300 ppm/C) from RJ to RTOP
* in 16 equal coarse segments. I_REF enters at RTOP and flows through all of R_N and R_P. The
* amplifier senses a point beta*R_N above RJ, beta = (16k+j)/256, through a two-level potentiometer:
* RNC_k puts the ends of segment k on buses A and B, across which a fine string R_I of 16 units
* (550 times a segment) hangs; RNF_j joins its tap F_j to SENSE. The fine switches carry only the
* amplifier's gate current; the coarse ones carry the fine string's 9 nA, which moves beta by less
* than 0.1 of a fine step. The loop forces V(SENSE) = V_REF, so I_REF = V_REF/(R_P + beta*R_N).
* (A first cut selected 256 taps through a 272-switch Kelvin tree: 528 devices that tripled the
* closed loop's simulation time; failure note F21.)
* TC1 cancels at beta*R_N/R_P = 170/2300 = 0.074; R_N/R_P = 0.147 puts it near mid code. With the
* transistors' own drift the zero-slope code (0/85 C) came out at 148 (tt), 136 (ss, wcs) and 162
* (ff, bcs); the slope moves ~1.2 ppm/C a code and spans -190..+120 ppm/C over 0..255.
*
* Amplifier (two-stage Miller, biased from its own output VG):
*   stage 1: PMOS pair M1 (VREF) / M2 (SENSE), NMOS mirror M3/M4, tail M5 (gate VG)
*   stage 2: NMOS common source M6 (gate X) against the PMOS load M7 (from the beta multiplier)
*   VG drives the current sources M_R (into R_REF), M_O (IFVC), M5 (tail), M8 (-> NB -> cascode
*   bias) and M_BI (seed of the beta multiplier).
* Start-up: M_S1 (gate VREF, source RTOP, drain VG) pulls VG down while RTOP < VREF - Vt (no
*   current); once I_REF flows RTOP >= V(SENSE) = VREF, so Vgs <= 0 and it is off (leakage only).
*   M_E3 holds X at VDD while EN is low, so at EN rising X falls with VG through C_C from VDD to its
*   working point instead of being kicked below VSS (which left stage 1 without current).
* EN low: M_E1 pulls VG to VDD (every PMOS source off), M_E2 opens the NMOS sources of both stages,
*   M_BE pulls the multiplier's VPB to VDD; vref_div pulls VREF to VSS. Supply current ~2 nA (tt).
* IOTA: beta multiplier M_B1 (1x) / M_B2 (8x) with R_B (rppd) in M_B2's source (bulk at VSS):
*   I_B = Vt*ln(8)/R_B in weak inversion, and an NMOS at M_B1's current density (equal gm/I)
*   has gm = I_B/(n*Vt) = ln(8)/(n*R_B), ~6.3 uS for a device carrying IOTA at 27 C (bench diode).
*   M_BI seeds it with a few nA from VG (its start-up, derived from the main loop; it moves I_B by
*   ~ seed/(I_B*ln 8), ~1%); M_B6 (gate VREF) holds M_B2's drain near M_B1's.
* Devices: 27 transistors besides the 48 potentiometer switches and its 32 rhigh units; C_C 5 pF MIM.
.subckt vi_conv VDD VSS EN VREF
+ RNC0 RNC1 RNC2 RNC3 RNC4 RNC5 RNC6 RNC7 RNC8 RNC9 RNC10 RNC11 RNC12 RNC13 RNC14 RNC15
+ RNF0 RNF1 RNF2 RNF3 RNF4 RNF5 RNF6 RNF7 RNF8 RNF9 RNF10 RNF11 RNF12 RNF13 RNF14 RNF15
+ IFVC IOTA

* ---------------- R_REF ----------------
* R_P: rppd w = 0.5 um, l = 224 um -> ~116 kOhm at tt (260 ohm/sq plus heads)
XRP RJ VSS VSS rppd w=0.5u l=224u
* R_N: 16 coarse segments T_k..T_k+1 (T0 = RJ, T16 = RTOP), each rhigh w = 2 um, l = 1.363 um,
* 1046 ohm at tt 27 C: equal, within 0.05% and in TC (-2235 ppm/C), to the 16 units of 10/0.36 um
* that the first cut used, so R_N ~ 16.7 kOhm and the trim's codes keep their meaning.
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
* Coarse level: RNC_k puts segment k's ends on buses A (T_k) and B (T_k+1). The switches carry only
* the fine string's current, V_seg/R_I = 5 mV/575 kOhm ~ 9 nA (0.2% of I_REF); at ~3 kOhm of R_on
* that is ~25 uV each at w = 1 um, 0.5% of a coarse step (0.08 of a fine step). w = 4 um: R_on's
* share moves with VDD through the gate drive, and at 1 um it took I_FVC/V_REF -0.24 %/V at ss
* (failure note F43); at 4 um -0.07 %/V. Minimum L. Off switches leak into A and B at 125 C;
* through a quarter of R_I at most, 0.3 nA at 1 um (four times that at 4 um) gives ~40 uV (160 uV).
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
* Fine level: R_I, 16 units of rhigh w = 0.5 um, l = 11 um (35.9 kOhm, 575 kOhm in all, 550 times a
* segment, so it loads the selected segment by 0.2% of its value, 2 ohm of R_REF), from A to B;
* F_j lies j/16 of the way, and RNF_j joins it to SENSE, the amplifier's gate: these switches carry
* only that gate current, so their R_on never enters I_REF. Minimum NMOS.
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
* estimated wire capacitance: the buses run along the string, about 60 um each
Cwa A VSS 12f
Cwb B VSS 12f
Cws SENSE VSS 4f

* ---------------- amplifier ----------------
* stage 1: PMOS pair (V_REF ~0.6 V leaves the tail ~0.2 V of room even at 1.14 V, -40 C), NMOS mirror.
* M1/M2: W/L = 8u/1u at ~45 nA each: deep weak inversion (Vsg ~0.3 V); 8 um2 -> sigma(Vos) ~ 1.5 mV
XM1 D1 VREF  TL VDD sg13_lv_pmos w=8u l=1u ng=1
XM2 X  SENSE TL VDD sg13_lv_pmos w=8u l=1u ng=1
* M3/M4: NMOS mirror load, narrow and long: dense enough (~3 uA/sq) that X = Vgs(M3) stays above
* 0.2 V at 125 C, ff (at 0.13 V M4 left saturation and stage 1's gain fell to ~10)
XM3 D1 D1 S6 VSS sg13_lv_nmos w=0.15u l=8u ng=1
XM4 X  D1 S6 VSS sg13_lv_nmos w=0.15u l=8u ng=1
* M5: tail from the output VG: (W/L) = M_R's/53 -> ~0.09 uA, a small gm1 for a slow, stable loop.
* From VG rather than from the multiplier: after the start-up overshoot (VG low) the tail grows and
* stage 1 slews back in ~5 us, where a fixed 0.1 uA tail into C_C took ~20 us.
XM5 TL VG VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* stage 2: NMOS common source M6 at ~20x M3's current (1 uA vs 50 nA) and ~20x its W/L (0.15 um
* fingers like M3, L = 8 um): same Vgs, little systematic offset. M_E2, in the common source of M3, M4
* and M6, opens both stages while EN is low (M_E3 then holds X at VDD with no path to VSS: with X
* pulled up and V_REF = SENSE = 0 the pair and the mirror drew ~5 uA); its ~5 mV drop is common to
* the mirror and M6
XM6 VG X  S6  VSS sg13_lv_nmos w=3u l=8u ng=20
XME2 S6 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* M7: stage-2 load, 4x M_B4 of the beta multiplier -> ~1 uA. Not from VG: a pull-up that follows
* VG is a diode on VG (stage-2 gain ~1), and a pull-down that follows it latches at high current.
XM7 VG VPB VDD VDD sg13_lv_pmos w=4u l=4u ng=4
* Miller compensation X -> VG: C_C = 5 pF with R_Z ~ 100 kOhm (rppd) in series. The loop's gain holds
* gm_R*R_REF ~ 9 beyond the amplifier, and R_REF (~130 kOhm) with the ~0.5 pF of the 256 rhigh units
* and the tap switches puts a pole at ~2.5 MHz at RTOP, so the unity-gain frequency is kept at ~0.5 MHz
* (gm1 ~ 1.4 uS, C_C = 5 pF) and R_Z's zero, 1/(2 pi R_Z C_C) ~ 0.3 MHz, gives back the phase of the
* RTOP pole and of VG's pole. R_Z > 1/gm6 (~35 kOhm) also moves the Miller zero to the left half plane.
* AC loop gain, broken at VG (all its gate loads moved behind the break): unity gain 0.2..1.5 MHz,
* PM 61..80 deg, GM 7.7..18 dB at tt 27 C and ss/ff at -40 and 125 C (lowest GM: ff, -40 C).
XCC X XZ cap_cmim w=58u l=58u
XRZ XZ VG VSS rppd w=0.5u l=200u

* ---------------- current sources ----------------
* M_R / M_O: W/L = 16u/2u, 2 fingers, at 4.8 uA (moderate inversion, Vsd(sat) ~ 0.1 V); equal, so
* IFVC = I_REF; L = 2 um for their output conductance (this PMOS's ro is poor at short L)
XMR DR VG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XMO DO VG VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* cascodes, gate VCP: W/L = 64u/2u as 8 fingers of 8 um (near weak inversion, small Vsd(sat), so
* IFVC reaches 0.8 V at 1.14 V). The replica M10 has the same 8 um fingers: this PMOS's |Vth| moves
* ~0.16 V between an 8 um and a 64 um single finger.
XMRC RTOP VCP DR VDD sg13_lv_pmos w=64u l=2u ng=8
XMOC IFVC VCP DO VDD sg13_lv_pmos w=64u l=2u ng=8
* VCP: a replica of the cascodes (M10, their finger width and about their current density) on top of
* R_C (rppd) from VDD, fed by M11 with I_C ~ I_REF/8 (M8 -> NB diode M9 -> M11). The cascodes then
* hold DO (and DR) at VDD - I_C*R_C, whatever their threshold: M_O's Vsd = I_C*R_C ~ 0.2 V, nearly
* flat over temperature and corners (~V_REF*R_C/(8*R_REF)), which is where the output resistance is
* best at both ends of temperature with VCAP up to 0.8 V at 1.14 V. (A plain diode bias moved it
* 0.12..0.38 V; a PTAT I_C from the beta multiplier squeezed the cascode at 125 C.)
XM8 NB VG VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XM9 NB NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XRC VDD RCN VSS rppd w=0.5u l=420u
XM10 VCP VCP RCN VDD sg13_lv_pmos w=8u l=2u ng=1
XM11 VCP NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* ---------------- start-up and enable ----------------
* M_S1: narrow and long: ~1 uA to start, pA when off (Vgs <= 0, body effect at Vsb ~ 0.6 V)
XMS1 VG VREF RTOP VSS sg13_lv_nmos w=0.3u l=2u ng=1
* M_E1: EN low -> VG to VDD. L = 0.5 um keeps its off-leakage small at 125 C.
XME1 VG EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
* M_E3: EN low -> X to VDD (M_E2 has opened the NMOS sources, so no current). At EN rising M6 pulls VG down
* and X follows VG through C_C down to M6's threshold: X starts near its working point instead of
* being kicked below VSS by VG's fall (which left stage 1, with its tiny tail, tens of us to recover)
XME3 X EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* ---------------- IOTA: weak-inversion beta multiplier ----------------
* M_B1 1x (W/L = 1 at 0.25 uA, ~0.12 uA/sq: weak to moderate inversion), M_B2 8x as 8 fingers of
* M_B1, both L = 2 um. A wider M_B1 (W/L = 6) sat at Vgs = Vds ~ 1 Vt at 125 C, ff: unsaturated, it
* let I_B run away. With the bulk at VSS, I_B ~ Vt*ln(8)/R_B and an NMOS carrying I_B at M_B1's
* density has gm = I_B/(n*Vt) = ln(8)/(n*R_B).
XMB1 NBM NBM VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMB2 DB2 NBM SB  VSS sg13_lv_nmos w=16u l=2u ng=8
* M_B6: cascode, gate V_REF, narrow and long (strong inversion, Vgs ~ 0.45 V) so M_B2's drain sits
* near M_B1's (~0.2 V): this lv NMOS's drain conductance is large even at long L (DIBL of the halo),
* and 0.5 V more on M_B2's drain alone would add ~20 mV, not PTAT, to Vt*ln(8)
XMB6 VPB VREF DB2 VSS sg13_lv_nmos w=0.15u l=6u ng=1
* R_B: rppd, sets I_B ~ 0.25 uA
XRB SB VSS VSS rppd w=0.5u l=484u
* PMOS mirror, long (Vds differ by ~0.4 V between M_B3 and the diode M_B4)
XMB3 NBM VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMB4 VPB VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* IOTA out: 1:1 copy of I_B into the OTA's IB diode
XMB5 IOTA VPB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* seed from VG: W/L = 0.15/20 against M_R's 16/2 -> a few nA
XMBI NBM VG VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
* enable: EN low pulls VPB to VDD (the multiplier is bistable without it)
XMBE VPB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends vi_conv
