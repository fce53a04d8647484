.subckt nowvane VDD VSS EN_VI EN_AMP PRESET HOLD EN_RING EN_OUT BAND0 BAND1
+ RNC0 RNC1 RNC2 RNC3 RNC4 RNC5 RNC6 RNC7 RNC8 RNC9 RNC10 RNC11 RNC12 RNC13 RNC14 RNC15
+ RNF0 RNF1 RNF2 RNF3 RNF4 RNF5 RNF6 RNF7 RNF8 RNF9 RNF10 RNF11 RNF12 RNF13 RNF14 RNF15
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 RP0 RP1 RP2 RP3 RP4 CLK_OUT CLK_DIV
Xvref VDD VSS EN_VI VREF vref_div
Xvi VDD VSS EN_VI VREF RNC0 RNC1 RNC2 RNC3 RNC4 RNC5 RNC6 RNC7 RNC8 RNC9 RNC10 RNC11 RNC12 RNC13 RNC14 RNC15
+ RNF0 RNF1 RNF2 RNF3 RNF4 RNF5 RNF6 RNF7 RNF8 RNF9 RNF10 RNF11 RNF12 RNF13 RNF14 RNF15 RP0 RP1 RP2 RP3 RP4 IFVC IOTA VSENSE vi_conv
Xfvc VDD VSS IFVC VREF VH PH1 PH1B PH2 PH2B PHS PHSB PRE PREB CS0 CS1 CS2 CS3 CS4 CS5 CS6 fvc_core
Xph VDD VSS EN_RING D2 D4 D8 CLK_DIV PH1 PH1B PH2 PH2B PHS PHSB PRE PREB fvc_phases
Xota VDD VSS EN_AMP IOTA VSENSE VH VREF PRESET HOLD VCNTRL ota
Xring VDD VSS EN_RING VCNTRL BAND0 BAND1 RO ring
Xdiv VDD VSS RO D2 D4 D8 CLK_DIV div16
Xbuf VDD VSS EN_OUT RO CLK_OUT outbuf

* estimated wiring (undrawn): a 150 um square floor plan, 0.2 fF/um of Metal2 over substrate
Cw_vref VREF VSS 10f   $ VREF runs to vi_conv, fvc_core and the OTA (twice): about 50 um
Cw_vh VH VSS 4f        $ VH from fvc_core to the OTA input: about 20 um, shielded
Cw_vcntrl VCNTRL VSS 6f $ VCNTRL from the OTA to the pass PMOS: about 30 um
Cw_ifvc IFVC VSS 6f    $ I_FVC from vi_conv to fvc_core: about 30 um
Cw_iota IOTA VSS 10f   $ IOTA from vi_conv to the OTA: about 50 um
Cw_vsense VSENSE VSS 10f $ SENSE from vi_conv to the OTA: about 50 um, beside IOTA
Cw_ro RO VSS 8f        $ RO to div16 and outbuf: about 40 um
Cw_d D2 VSS 4f         $ each divider output to fvc_phases: about 20 um
Cw_d4 D4 VSS 4f
Cw_d8 D8 VSS 4f
Cw_d16 CLK_DIV VSS 8f  $ D16 also leaves the block as CLK_DIV: about 40 um
Cw_ph1 PH1 VSS 6f      $ each phase from fvc_phases to the switches of fvc_core: about 30 um
Cw_ph1b PH1B VSS 6f
Cw_ph2 PH2 VSS 6f
Cw_ph2b PH2B VSS 6f
Cw_phs PHS VSS 6f
Cw_phsb PHSB VSS 6f
.ends nowvane
