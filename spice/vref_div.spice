.subckt vref_div VDD VSS EN VREF
* EN inverter, minimum size
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* supply switch: Ron ~0.6 kOhm at 1.14 V and 125 C, 0.3% of a leg
* Its drop only scales V_REF, and the balance frequency does not depend on V_REF.
XMSW TOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* legs: identical rhigh, 110 kOhm each at tt, so the ratio has no TC (5.5 uA, budget 6 uA)
* With EN low the lower leg pulls VREF to VSS.
XRU TOP VREF VSS rhigh w=0.5u l=40u
XRL VREF VSS VSS rhigh w=0.5u l=40u
.ends vref_div
