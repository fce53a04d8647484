* fvc_core: switched-capacitor current sink of the FLL (frequency-to-voltage converter).
*
* IIN (the V-I converter's PMOS cascode, ~4.8 uA) charges VCAP (C_L ~1 pF). In PH1 the reset
* C_S joins VCAP through a transmission gate; in PH2 C_S is reset to VSS; the sample gate SG
* samples the top plate of C_S itself (node ct, R2) onto C_H from the last ring cycle of PH1
* (PHS) until about 1 ns after PH1 opens.
* Charge balance: V_e = IIN*T/C_S at the end of PH1 (T = 16/F_ring), so at V_H = V_REF
* F = 16*IIN/(C_S*V_REF).
* C_S = 1.32 pF fixed (about 1.45 pF drawn) + 7-bit bank of 9.4 fF*2^k (code CSk high =
* capacitor in); the bank's switches sit on the bottom plates, NMOS to VSS (R2), so no switch
* is in series with the top plate that SG samples; an unselected capacitor's bottom plate
* floats and adds only its small bottom-plate and junction parasitic.
* PRE high (R3): IIN is steered into a diode-connected NMOS (not VCAP), so the source stays
* near its running voltage (~0.4-0.5 V, inside VCAP's range) instead of collapsing to 0 V and
* saturating the V-I loop, and it recovers with no jump at release; VCAP and VH are
* precharged to VREF through NMOS switches that carry only the charge of C_L and C_H, no DC:
* VREF is a 50 kOhm divider that drives gates only.
* Transistors: 29 (budget 35). Capacitors are cap_cmim (1.5 fF/um2 + 40 aF/um perimeter).
* The top plate (PLUS, TopMetal) of every capacitor is on the switched node; bottom plates on
* VSS or on the bank switches.
.subckt fvc_core VDD VSS IIN VREF VH PH1 PH1B PH2 PH2B PHS PHSB PRE PREB CS0 CS1 CS2 CS3 CS4 CS5 CS6
* --- IIN steering (PRE low: IIN -> VCAP through a TG; PRE high: IIN -> diode NMOS)
* TG in series with the source: 4.8 uA x ~2.5 kOhm = 12 mV of the source's compliance
* (VCAP reaches ~0.8 V at code 127); a TG, not one device, because VCAP spans 0.2..0.8 V.
XMIN VCAP PREB IIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIP VCAP PRE IIN VDD sg13_lv_pmos w=2u l=0.13u ng=1
* dump: switch plus diode NMOS, W/L 1/1: Vgs ~0.45 V at 4.8 uA, near VCAP's mean
XMDS IIN PRE dmp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDD dmp dmp VSS VSS sg13_lv_nmos w=1u l=1u ng=1
* --- precharge of VCAP and VH to VREF while PRE is high: no DC path, so small and long
* (L 0.5 um cuts off-state leakage at 125 C; the settling, ~50 ns, is far inside PRE)
XMPV VCAP PRE VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMPH VH PRE VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* --- PH1 TG, VCAP <-> ct: ~2/3 of IIN flows through it all through PH1, so its drop
* (3.2 uA x ~2.5 kOhm = 8 mV) adds to VCAP's peak; charge sharing C_L with C_S settles in
* R*C_L*C_S/(C_L+C_S) ~ 2 ns (14 ring cycles available). Not larger: the channel charge left
* on VCAP when it opens (balance error q/(C_S*V_e): 0.08 % per fC) stays under 0.5 fC, and
* the NMOS and PMOS charges cancel in part.
XM1N VCAP PH1 ct VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1P VCAP PH1B ct VDD sg13_lv_pmos w=2u l=0.13u ng=1
* --- PH2 reset of C_S: R_on ~1 kOhm at ss (W/L 7.7, Vgs = VDD): 2.64 pF settles in 2.6 ns,
* to < 0.1 mV in ~25 ns of the ~28 ns PH2. Not larger: its channel charge (~1 fC, half into ct
* when it opens) is an error of C_S that moves with VDD (0.1 %/V budget for injection).
XM2 ct PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- sample gate SG = PHS OR (PHS delayed). It closes with PHS (count 14, the last ring cycle of
* PH1) and opens after PH1 has opened, when no current flows into ct any more (ct floats until
* PH2), so C_H settles on a still top plate. Sampling while ct still ramped (1.4 mV/ns) left a lag
* of slope*R_on*C_H that moved with VDD: +0.45 (tt), +0.95 (ss), +0.32 (ff) %/V from this switch
* alone (F43). Combinational, not a latch, so every operating point is unique.
* PHSDB = PHSB delayed: a weak pull-down (0.3/1.1 um) discharges 14 fF of MIM and about 16 fF of
* drawn wiring, then an inverter. On the extracted core L 1.1 um puts SG's fall 0.67 ns (ff -40 C)
* to 1.79 ns (ss 125 C) after PH1's and at least 0.59 ns before PH2 closes (ff 125 C, 1.14 V);
* L 2.5 um, chosen on the schematic, overlapped PH2 by 0.54 ns there once drawn (F60). At least
* 0.5 ns after PH1: earlier, the plate is not yet still (+0.53 %/V at ss, F43).
XMDP p1d PHSB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDN p1d PHSB VSS VSS sg13_lv_nmos w=0.3u l=1.1u ng=1
XCDL p1d VSS cap_cmim w=3u l=3u
XMRP PHSDB p1d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRN PHSDB p1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* SG = NAND(PHSB, PHSDB): its fall, the sampling edge, through two 2 um NMOS in series (SG carries
* ~12 fF); SGB follows one inverter later, so the switch's PMOS half opens after its NMOS half,
* and the NMOS's channel charge escapes mostly to ct (2.6 pF) through the PMOS still on.
XMG1P SG PHSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMG2P SG PHSDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMG1N SG PHSDB ng1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMG2N ng1 PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMGIP SGB SG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMGIN SGB SG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- sample TG ct <-> VH: 6/4.8 um, R_on ~1 kOhm, so C_H (0.37 pF with the OTA's gate) settles
* in ~0.4 ns. One NMOS dummy on VH, driven by SGB, which rises after SG falls: 1.2 um set the
* balance frequency's supply slope to +0.15 (tt), +0.23 (ss), +0.17 (ff) %/V with the OTA and
* vi_conv of F43; 2.4 um gave -0.13, +0.80, +1.56 %/V. The PMOS dummy of the earlier sampling is gone.
XMSN ct SG VH VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMSP ct SGB VH VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMSDN VH SGB VH VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
* --- C_S: 1.32 pF fixed (29.6 um square: 1314 fF area + 5 fF perimeter). The drawn ct sheet,
* mesh and bank wiring add about 0.13 pF at code 0, so the extracted C_S is near 1.45 pF (F55).
XCS0 ct VSS cap_cmim w=29.6u l=29.6u
* binary bank: unit 2.45 um square = 9.0 fF + 0.4 fF perimeter = 9.4 fF; bit k = 2^k units
* (m), so the ratios hold perimeter and all. Bottom-plate NMOS sized for R_on*C_k < 1 ns at
* ss; the small bits stay at 0.3 um (their junction is the off-state parasitic).
XCB0 ct b0 cap_cmim w=2.45u l=2.45u m=1
XCB1 ct b1 cap_cmim w=2.45u l=2.45u m=2
XCB2 ct b2 cap_cmim w=2.45u l=2.45u m=4
XCB3 ct b3 cap_cmim w=2.45u l=2.45u m=8
XCB4 ct b4 cap_cmim w=2.45u l=2.45u m=16
XCB5 ct b5 cap_cmim w=2.45u l=2.45u m=32
XCB6 ct b6 cap_cmim w=2.45u l=2.45u m=64
XMB0 b0 CS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB1 b1 CS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2 b2 CS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB3 b3 CS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4 b4 CS4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB5 b5 CS5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB6 b6 CS6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* --- C_L on VCAP: 1.0 pF (25.8 um square), sets a = C_L/(C_L+C_S) ~ 1/3 at lock
XCL VCAP VSS cap_cmim w=25.8u l=25.8u
* --- C_H on VH: 0.25 pF (12.85 um square); VH drives only the OTA's gate
XCH VH VSS cap_cmim w=12.85u l=12.85u
.ends fvc_core
