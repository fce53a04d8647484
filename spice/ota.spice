.subckt ota VDD VSS EN IB VREF VH VPRE PRESET HOLD VCNTRL
* INPUT PAIR
* VREF drives the mirror's diode side, so VCNTRL rises while VREF > VH (the ring slows as VCNTRL rises).
* The pair's tail sits at VREF - 0.25 V, so the gain reaches 40 dB only above 0.52 V of VCNTRL at
* tt 27 C (0.64 V at tt 125 C).

* lower devices: W/L 0.3 keeps them in weak inversion at 125 nA (gm/I 23 /V), 30 um2 for a sigma(VT)
* of 0.71 mV, L 10 um for 1/f. More area would add to the 0.12 pF that VH carries (count it in C_H).
XMI1L n1m  VREF ntail VSS sg13_lv_nmos w=3u  l=10u ng=1
XMI2L n2m  VH   ntail VSS sg13_lv_nmos w=3u  l=10u ng=1
* upper devices: W/L 5 in deep weak inversion, on the same gate, hold the lower drains ~0.09 V above
* the tail. The kit's long NMOS has an Early voltage of only 2 to 3 V in weak inversion, and the stack
* lifts it to ~20 V.
XMI1H nd   VREF n1m   VSS sg13_lv_nmos w=10u l=2u  ng=1
XMI2H nout VH   n2m   VSS sg13_lv_nmos w=10u l=2u  ng=1

* mirror load: W/L 0.1 in moderate inversion puts the OTA's own balance near the lock voltage, which
* keeps the systematic offset at lock small, and its lower gm/I weighs the load's mismatch less
XML1 nd   nd VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XML2 nout nd VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* TAIL AND ENABLE
* IB takes the V-I converter's constant-gm bias (~0.27 uA at tt 27 C), for a G_m of ~3.1 uS.
* tail mirror 1:1 from IB: W/L 0.1, L 10 um puts MT0/MT1 in moderate inversion (gm/I 13.5 /V),
* so sigma(VT) = 1.2 mV moves the tail, and G_m, by ~1.7% rather than ~4% in weak inversion.
XMT0 IB    IB VSS  VSS sg13_lv_nmos w=1u l=10u ng=1
XMT1 ntail IB nen  VSS sg13_lv_nmos w=1u l=10u ng=1
* enable switch under the tail at minimum L, because the kit's shortest NMOS has the highest VT
* (pocket implants) and so the least leakage at 125 C. It drops only ~1 mV at 0.33 uA.
XMEN nen   EN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT SWITCHES
* HOLD gate: L 0.5 um, its resistance is only in series with a current output
* Opening HOLD after a hold with the OTA on steps VCNTRL by ~1.5 mV (~20 fF of railed output node).
XMHN nout holdb VCNTRL VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMHP nout HOLD  VCNTRL VDD sg13_lv_pmos w=1u l=0.5u ng=1
* HOLD inverter, minimum size
XMIN holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP holdb HOLD VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
* PRESET: two NMOS in series, with the node between them pulled to VDD while PRESET is low.
* VPRE falls to 0 V in standby, and a single switch then leaked C_F toward it at up to 2.3 V/ms at
* 125 C (F97). The pull-up leaves the VCNTRL-side device with its gate 0.55 V or more below its
* source, so C_F loses only junction leakage (6 pA at ff 125 C). The VPRE-side device then carries
* up to 95 nA from VDD into the divider's lower leg, at ff 125 C.
* each W 2 um at L 0.5 um, so the pair has the on-resistance of the single 1/0.5 switch it replaces
* It settles VCNTRL to 1 mV of VDD/2 within 2.9 us of EN_VI, and its release moves VCNTRL by
* -0.5 to -0.9 mV.
XMPR1 VCNTRL PRESET npre VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMPR2 npre   PRESET VPRE VSS sg13_lv_nmos w=2u l=0.5u ng=1
* pull-up: narrow, and L 0.5 um to keep its off-state leakage out of the preset level
XMPU npre   PRESET VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1

* C_F
* 7.39 pF as the bench's two drives see it at tt (G_m/C_F = 0.417 /us). The ring's pass PMOS adds
* ~0.6 pF seen from VCNTRL. |K_vco| at lock runs 257 MHz/V at tt and 318 at ss on the extracted ring,
* above the 160 to 250 that the architecture plans for, so C_F is 20% above that plan's 6.12 pF to
* keep K_I within 0.12 to 0.30 at every corner and sample (F119). The MIM corner (+-9%) and the
* band's |K_vco| nearly cancel in K_I, so its spread over the corners is G_m's, which follows R_B of
* the V-I converter's bias.
* The bottom plate is on VDD, the quiet reference of the pass PMOS.
XCF1 VCNTRL VDD cap_cmim w=49.5u l=49.5u
XCF2 VCNTRL VDD cap_cmim w=49.5u l=49.5u
.ends ota
