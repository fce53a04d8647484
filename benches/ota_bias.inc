* V_REF divider and V-I converter at fixed codes, IOTA and SENSE to the OTA (benches/ota_start.sp,
* ota_gm.sp). R_N code 128 and R_P code 16 on the code lines. IOTA moves by about 1% across the R_N codes.
.param rnc=8 rnf=0 rp=16
Vdd  vdd  0 {vdd}
* the OTA's own supply, so that its current is read alone
Vdda vdda 0 {vdd}
Xvref vdd 0 en vref vref_div
VC0 rnc0 0 {vdd*(rnc==0)}
VC1 rnc1 0 {vdd*(rnc==1)}
VC2 rnc2 0 {vdd*(rnc==2)}
VC3 rnc3 0 {vdd*(rnc==3)}
VC4 rnc4 0 {vdd*(rnc==4)}
VC5 rnc5 0 {vdd*(rnc==5)}
VC6 rnc6 0 {vdd*(rnc==6)}
VC7 rnc7 0 {vdd*(rnc==7)}
VC8 rnc8 0 {vdd*(rnc==8)}
VC9 rnc9 0 {vdd*(rnc==9)}
VC10 rnc10 0 {vdd*(rnc==10)}
VC11 rnc11 0 {vdd*(rnc==11)}
VC12 rnc12 0 {vdd*(rnc==12)}
VC13 rnc13 0 {vdd*(rnc==13)}
VC14 rnc14 0 {vdd*(rnc==14)}
VC15 rnc15 0 {vdd*(rnc==15)}
VF0 rnf0 0 {vdd*(rnf==0)}
VF1 rnf1 0 {vdd*(rnf==1)}
VF2 rnf2 0 {vdd*(rnf==2)}
VF3 rnf3 0 {vdd*(rnf==3)}
VF4 rnf4 0 {vdd*(rnf==4)}
VF5 rnf5 0 {vdd*(rnf==5)}
VF6 rnf6 0 {vdd*(rnf==6)}
VF7 rnf7 0 {vdd*(rnf==7)}
VF8 rnf8 0 {vdd*(rnf==8)}
VF9 rnf9 0 {vdd*(rnf==9)}
VF10 rnf10 0 {vdd*(rnf==10)}
VF11 rnf11 0 {vdd*(rnf==11)}
VF12 rnf12 0 {vdd*(rnf==12)}
VF13 rnf13 0 {vdd*(rnf==13)}
VF14 rnf14 0 {vdd*(rnf==14)}
VF15 rnf15 0 {vdd*(rnf==15)}
VP0 rp0 0 {vdd*(floor(rp/1)-2*floor(rp/2))}
VP1 rp1 0 {vdd*(floor(rp/2)-2*floor(rp/4))}
VP2 rp2 0 {vdd*(floor(rp/4)-2*floor(rp/8))}
VP3 rp3 0 {vdd*(floor(rp/8)-2*floor(rp/16))}
VP4 rp4 0 {vdd*(floor(rp/16)-2*floor(rp/32))}
Xvi vdd 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15 rp0 rp1 rp2 rp3 rp4 ifvc iota sense vi_conv
* IFVC into an ideal VCAP at mid range
Vifvc ifvc 0 0.5
* IOTA through a meter into the OTA's IB, with the top level's wires
Viota iota ib 0
Cw_iota iota 0 10f
Cw_sense sense 0 10f
