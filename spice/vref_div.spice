* vref_div: V_REF = VDD/2 for the FVC, the OTA and the V-I converter (gates only, no DC load).
* Ports: VDD VSS EN VREF
* Two equal rhigh legs (same material, same size, same orientation: the ratio has no TC and moves
* only with mismatch). EN high: the PMOS switch closes the upper leg, VREF = VDD/2 behind about 55 kOhm.
* EN low: the switch opens and the lower leg pulls VREF to VSS; no static current.
* Current at tt: 1.2 V / 220 kOhm = 5.5 uA (budget 6 uA). F = N/(R_REF*C_S) does not depend on V_REF,
* so the switch's small drop (Ron ~ 0.6 kOhm, 0.3% of V_REF) costs nothing but a scale of V_REF.
.subckt vref_div VDD VSS EN VREF
* EN inverter: minimum devices, it only drives the switch's gate
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* supply switch: W = 4 um so that Ron (~0.6 kOhm at Vsg = 1.14 V, 125 C) is 0.3% of a leg;
* minimum L, fully on (Vsg = VDD), so its drop hardly moves with VDD
XMSW TOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* legs: rhigh w = 0.5 um, l = 40 um -> 110 kOhm each at tt (1360 ohm/sq); body to VSS
XRU TOP VREF VSS rhigh w=0.5u l=40u
XRL VREF VSS VSS rhigh w=0.5u l=40u
.ends vref_div
