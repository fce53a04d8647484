* The ring at band 1 with V_CNTRL at 0.632 V into the output buffer and its 100 fF load, the part
* that benches/outbuf_stop.sp and outbuf_stop_start.sp share; the decks drive EN_RING and EN_OUT.
VDD vdd 0 {vdd}
Vvc vc 0 0.632
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Xring vdd 0 en_ring vc b0 b1 ro ring
Xbuf vdd 0 en_out ro out outbuf
Cl out 0 100f
