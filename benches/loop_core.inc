Vlo lo 0 0
Vhi hi 0 {vdd}
Xvref vdd 0 en vref vref_div
Xvi vdd 0 en vref rnc0 rnc1 rnc2 rnc3 rnc4 rnc5 rnc6 rnc7 rnc8 rnc9 rnc10 rnc11 rnc12 rnc13 rnc14 rnc15
+ rnf0 rnf1 rnf2 rnf3 rnf4 rnf5 rnf6 rnf7 rnf8 rnf9 rnf10 rnf11 rnf12 rnf13 rnf14 rnf15 rp0 rp1 rp2 rp3 rp4 ifvc iota vsense vi_conv
Xfvc vdd 0 ifvc vref vh lo hi hi lo lo hi hi lo cs0 cs1 cs2 cs3 cs4 cs5 cs6 fvc_core
Xota vdd 0 en iota vsense vh vref lo lo vcntrl ota
