fvc_hold: capacitance on V_H of the FVC core between samples
* PH2 holds C_S reset, and PH1, PHS and PRE are off, so V_H carries C_H, the open sample gate, its
* dummy and the precharge switch. The sample gate leaves its noise on this and the OTA's input.
Vdd   vdd  0 {vdd}
Vhigh high 0 {vdd}
Vzero zero 0 0
Vref  vref 0 {vdd/2}
Viin  iin  0 {vdd/2}
Vh    vh   0 {vdd/2} ac 1
Cw_vh vh   0 4f     $ the top level's wire to the OTA
Xfvc vdd 0 iin vref vh zero high high zero zero high zero high high high high high high high high fvc_core
.control
op
ac dec 1 100k 10meg
let c_ac = imag(i(vh))/(2*pi*frequency)
meas ac c_vh find c_ac at=1meg
let c_vh_pf = abs(c_vh)*1e12
echo "c_vh_pf = $&c_vh_pf"
quit
.endc
.end
