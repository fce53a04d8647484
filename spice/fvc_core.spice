.subckt fvc_core VDD VSS IIN VREF VH PH1 PH1B PH2 PH2B PHS PHSB PRE PREB CS0 CS1 CS2 CS3 CS4 CS5 CS6
* Every capacitor has its top plate (PLUS, TopMetal) on the switched node.

* IIN STEERING
* IIN gate: a transmission gate because VCAP spans 0.2 to 0.8 V
* Its ~2.5 kOhm takes 12 mV of the source's compliance at 4.8 uA.
XMIN VCAP PREB IIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMIP VCAP PRE IIN VDD sg13_lv_pmos w=2u l=0.13u ng=1
* dump: diode NMOS at W/L 1/1, Vgs ~0.45 V at 4.8 uA, near VCAP's mean
* While PRE is high IIN flows here, so the source stays near its running voltage instead of falling
* to 0 V and saturating the V-I loop, and the release has no jump.
XMDS IIN PRE dmp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDD dmp dmp VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* PRECHARGE
* VCAP and VH to VREF while PRE is high: small and long, they carry only the charge of C_L and C_H
* VREF is a divider that drives gates only. L 0.5 um cuts the leakage at 125 C, and ~50 ns of
* settling is far inside PRE.
XMPV VCAP PRE VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMPH VH PRE VREF VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* CHARGE SHARING AND RESET
* PH1 gate: ~2/3 of IIN flows through it in PH1 (8 mV at ~2.5 kOhm), C_L and C_S share in ~2 ns
* It is no larger because the channel charge it leaves on VCAP costs 0.08% of balance per fC, and
* that stays under 0.5 fC.
XM1N VCAP PH1 ct VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1P VCAP PH1B ct VDD sg13_lv_pmos w=2u l=0.13u ng=1
* PH2 reset: R_on ~1 kOhm at ss settles 2.64 pF to < 0.1 mV in ~25 ns of the ~28 ns PH2
* It is no larger because its channel charge (~1 fC, half into ct) is an error of C_S that moves
* with VDD.
XM2 ct PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* SAMPLE GATE
* SG = PHS OR (PHS delayed) closes with PHS, in the last ring cycle of PH1, and opens after PH1 has
* opened, so C_H settles on a still top plate. It is combinational so that the operating point is
* unique. SG must fall at least 0.5 ns after PH1 and before PH2 closes. On the extracted core it
* falls 0.67 ns (ff -40 C) to 1.79 ns (ss 125 C) after PH1, and at least 0.59 ns before PH2 (ff 125 C,
* 1.14 V).
* delay: a weak pull-down (L 1.1 um) into 14 fF of MIM and ~16 fF of drawn wiring, then an inverter
XMDP p1d PHSB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDN p1d PHSB VSS VSS sg13_lv_nmos w=0.3u l=1.1u ng=1
XCDL p1d VSS cap_cmim w=3u l=3u
XMRP PHSDB p1d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRN PHSDB p1d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* SG = NAND(PHSB, PHSDB), its sampling edge through two 2 um NMOS in series into ~12 fF
* SGB follows one inverter later, so the switch's PMOS half opens after its NMOS half and the NMOS's
* channel charge escapes mostly to ct (2.6 pF).
XMG1P SG PHSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMG2P SG PHSDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMG1N SG PHSDB ng1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMG2N ng1 PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMGIP SGB SG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMGIN SGB SG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* sample switch: R_on ~1 kOhm settles C_H (0.37 pF with the OTA's gate) in ~0.4 ns
* The NMOS dummy on VH is driven by SGB. At 1.2 um the balance frequency's supply slope is +0.15 (tt),
* +0.23 (ss) and +0.17 (ff) %/V.
XMSN ct SG VH VSS sg13_lv_nmos w=6u l=0.13u ng=1
XMSP ct SGB VH VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XMSDN VH SGB VH VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* CAPACITORS
* At balance F = 16*IIN/(C_S*V_REF).
* C_S fixed part: 1.32 pF (1314 fF of area, 5 fF of perimeter)
* The drawn ct sheet, mesh and bank wiring add ~0.13 pF at code 0, so the extracted C_S is near 1.45 pF.
XCS0 ct VSS cap_cmim w=29.6u l=29.6u
* C_S bank: 9.4 fF units (perimeter included), 2^k units for bit k, so the ratios hold perimeter and all
* The switches sit on the bottom plates, so none is in series with the sampled top plate, and an
* unselected bit adds only its bottom-plate and junction parasitics. They give R_on*C_k < 1 ns at ss,
* and the small bits stay at 0.3 um.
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
* C_L: 1.0 pF, a = C_L/(C_L + C_S) ~ 1/3 at lock
XCL VCAP VSS cap_cmim w=25.8u l=25.8u
* C_H: 0.25 pF, VH drives only the OTA's gate
XCH VH VSS cap_cmim w=12.85u l=12.85u
.ends fvc_core
