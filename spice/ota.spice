* ota: the FLL's integrator. Five-transistor OTA (NMOS pair, PMOS mirror) integrating VREF - VH
* on C_F from VCNTRL to VDD. Sign: VCNTRL rises when VREF > VH (the ring slows when VCNTRL rises).
* Ports: VDD VSS EN IB VREF VH VPRE PRESET HOLD VCNTRL
*   IB      the V-I converter sources its constant-gm bias (about 0.25 uA) into this pin; it lands on
*           the diode MT0, whose mirror MT1 sets the tail 1:1, so G_m = I_tail*(gm/I)/2 ~ 2.9 uS and,
*           with a PTAT I_B, G_m stays within +-6% over -40..125 C at each process (R1, R9).
*   EN      low: tail switch open, no current from VDD (IB still flows into MT0 if the V-I is on).
*   HOLD    high: the output path to VCNTRL opens; C_F keeps VCNTRL.
*   PRESET  high: VCNTRL tied to VPRE (= VREF at the top level).
* Weak inversion in the whole signal path (R9): no source degeneration; the pair's gm/I is 23 /V
* and the load's 26 /V at 27 C (tt), so load mismatch enters the input offset with a weight of
* about 1, not 6.
* Each input device is a composite of two series NMOS with one gate: a long, narrow source-side
* device (sets gm, matching and flicker) and a wide, short drain-side device in deep weak inversion
* that holds the lower one's drain about 0.09 V above the tail. The kit's long NMOS has an Early
* voltage of only 2 to 3 V in weak inversion (pocket implants); the composite raises it to about
* 20 V, so the DC gain goes from ~33 dB to 41-50 dB over the corners (benches/ota_gm.sp).
* Output range: the pair's tail sits at VREF - 0.25 V (0.32 to 0.39 V: the lv NMOS's VT is only
* ~0.23 V at long L), so the gain is >= 40 dB only for VCNTRL from 0.52 V (tt 27 C), 0.59 V
* (ss 125 C) or 0.64 V (tt 125 C) up to VDD - 0.2 V; 0.3 V is out of reach of an NMOS pair at
* VDD/2. The mirror load is sized so that the OTA's own balance point lies near the lock voltage.
* Load on VH: 0.12 pF (count it in C_H). Output-current phase lag from the mirror node: 3.1 deg at
* 200 kHz (about 43 ns). Devices: 14 PSP transistors, 2 MIM.
.subckt ota VDD VSS EN IB VREF VH VPRE PRESET HOLD VCNTRL
* input pair, + side (VREF) on the mirror's diode, - side (VH) on the output
* MI1L/MI2L: W/L 0.3 keeps them in weak inversion at 125 nA (gm/I 23 /V); 30 um2 each gives a
*            kit sigma(VT) of 0.71 mV per device; L 10 um (the kit's longest) for 1/f. A larger
*            area would add gate load on VH, which the sample-and-hold's C_H carries.
XMI1L n1m  VREF ntail VSS sg13_lv_nmos w=3u  l=10u ng=1
XMI2L n2m  VH   ntail VSS sg13_lv_nmos w=3u  l=10u ng=1
* MI1H/MI2H: W/L 5 (17x the lower device): the deep weak-inversion cascode of the composite; its
*            mismatch is divided by its own gain, so its size is set by area, not matching.
XMI1H nd   VREF n1m   VSS sg13_lv_nmos w=10u l=2u  ng=1
XMI2H nout VH   n2m   VSS sg13_lv_nmos w=10u l=2u  ng=1
* PMOS mirror load: W/L 0.1 (1/10 um) in moderate inversion. Its larger |V_GS| brings the OTA's own
* balance (the output voltage where both branches match) down near the ring's lock voltage, so the
* systematic offset at lock, which moves with VDD, fell from 1.0 to 0.3 mV at tt and 0.86 to 0.06 mV
* at ss against W/L 2 (6/3 um); W/L 0.05 cut the output range at ss 125 C to 0.78 V (F43). Lower
* gm/I also weighs the load's mismatch (10 um2, sigma(VT) ~0.7 mV) less in the input offset.
XML1 nd   nd VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XML2 nout nd VDD VDD sg13_lv_pmos w=1u l=10u ng=1
* tail mirror 1:1 from IB: W/L 0.1, L 10 um puts MT0/MT1 in moderate inversion (gm/I 13.5 /V),
* so sigma(VT) = 1.2 mV moves the tail, and G_m, by ~1.7% rather than ~4% in weak inversion.
XMT0 IB    IB VSS  VSS sg13_lv_nmos w=1u l=10u ng=1
XMT1 ntail IB nen  VSS sg13_lv_nmos w=1u l=10u ng=1
* enable: series switch under the tail. Minimum L on purpose: the kit's shortest NMOS has the
* highest VT (pocket implants), 1.4 nA off at ff 125 C against 49 nA for a 2/0.5 device; it still
* drops only ~1 mV at 0.33 uA.
XMEN nen   EN VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* HOLD: transmission gate between the OTA output and VCNTRL, on while HOLD is low. L 0.5 um;
* its resistance only adds a small series R to a current output. Opening HOLD after a hold with
* the OTA on steps VCNTRL by ~1.5 mV (the railed output node's ~20 fF shared with C_F).
XMHN nout holdb VCNTRL VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMHP nout HOLD  VCNTRL VDD sg13_lv_pmos w=1u l=0.5u ng=1
* HOLD inverter, minimum size (switch gates only)
XMIN holdb HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP holdb HOLD VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
* PRESET: one NMOS is enough, since VPRE sits at VDD/2: its gate drive is never below VDD/2 (0.57 V)
* whatever VCNTRL is; it settles 7 pF in well under a reference cycle, and its release moves
* VCNTRL by only -0.2 mV.
XMPR VCNTRL PRESET VPRE VSS sg13_lv_nmos w=1u l=0.5u ng=1
* C_F: 2 x (45 um)^2 MIM: 6.26 pF as the bench's integration slope sees it (G_m/C_F = 0.468 /us
* at tt). The ring's pass PMOS (160/1 um) adds ~0.6 pF seen from VCNTRL (AC, 0.5..0.8 V), so
* C_F ~ 6.9 pF, G_m/C_F ~ 0.43 /us and K_I ~ 0.19 at |K_vco| = 190 MHz/V.
* Bottom plate (MINUS) on VDD, the quiet reference of the pass PMOS.
XCF1 VCNTRL VDD cap_cmim w=45u l=45u
XCF2 VCNTRL VDD cap_cmim w=45u l=45u
.ends ota
