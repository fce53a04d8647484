.subckt outbuf VDD VSS EN IN OUT
* EN is EN_OUT, asynchronous to the ring. Two flops on IN's falling edge bring it into the ring's
* domain. The second flop's slave is the gating latch: it is open only while IN is low and holds by
* clocked feedback while IN is high, so the gate's enable never moves during a pulse and no pulse is
* cut. CLR, a slow inverse of EN, holds the enable low once EN has been low for some 200 ns or more,
* so that flops left high by power-up, or by a stop without a second falling edge, cannot pass the
* ring's first pulses.

* LOCAL CLOCK
* XC1 loads IN with 0.75 um of gate, as the old enable latch did, so RO's edges keep their shape.
XC1P inb IN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ sees only XC2, ~2 fF: switches in ~30 ps
XC1N inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC2P ck inb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1    $ ~6 fF of clock gates and XC3 in ~35 ps
XC2N ck inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XC3P ckb ck VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1    $ ~4 fF of clock gates in ~30 ps
XC3N ckb ck VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* FIRST FLOP, EN TAKEN AT IN FALLING
* m1 and m1b form the loop that resolves a late EN, so they carry nothing but the loop itself, the
* input gate and a minimum slave gate. tau is 20 to 30 ps at tt (gate bench).
XF1TN m1 ck EN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     $ writes m1 in a few ps, no fight to win
XF1TP m1 ckb EN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XF1IP m1b m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ loop inverter, ~1.5:1 for a trip near half VDD
XF1IN m1b m1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
* feedback on while IN is low: the clock devices sit at the rails at twice the width, so that the
* stack keeps most of the loop inverter's gm and adds no capacitance to m1
XF1FP1 f1p ck VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XF1FP2 m1 m1b f1p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ matches XF1IP
XF1FN2 m1 m1b f1n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ matches XF1IN
XF1FN1 f1n ckb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* slave, open while IN is low
XS1TN s1 ckb m1b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum: the least load on m1b
XS1TP s1 ck m1b VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XS1IP q1 s1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1   $ drives the second flop's 1.6 fF input
XS1IN q1 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS1FP1 s1p q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ feedback only holds s1 while IN is high
XS1FP2 s1 ckb s1p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1FN2 s1 ck s1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS1FN1 s1n q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SECOND FLOP, AS THE FIRST; ITS SLAVE IS THE GATING LATCH
XF2TN m2 ck q1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XF2TP m2 ckb q1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XF2IP m2b m2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XF2IN m2b m2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XF2FP1 f2p ck VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XF2FP2 m2 m2b f2p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XF2FN2 m2 m2b f2n VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XF2FN1 f2n ckb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XS2TN s2 ckb m2b VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS2TP s2 ck m2b VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XS2IP q2 s2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XS2IN q2 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2FP1 s2p q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2FP2 s2 ckb s2p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2FN2 s2 ck s2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XS2FN1 s2n q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* ENABLE, NOT s2 AND NOT CLR
* NOR2 into the gate's 2.8 um of ENO gates within ~0.3 ns of IN falling, far inside the low half
XEP1 eop s2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1    $ series PMOS at 4x the NMOS for equal edges
XEP2 ENO CLR eop VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XEN1 ENO s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XEN2 ENO CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SLOW CLEAR
* CLR falls within 0.6 ns of EN rising, a period before s2 can fall, and rises slowly after EN
* falls, crossing half VDD 200 ns (ff) to 470 ns (ss) later, after the two falling edges that clear
* the flops at any ring frequency above 10 MHz. It then meets a NOR whose other input is already
* high, so its slow edge draws no crossover current.
XCN CLR EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     $ empties XCC in 0.3 to 0.6 ns
XCP CLR EN VDD VDD sg13_lv_pmos w=0.15u l=30u ng=1      $ 200x minimum L for the slow rise; 4.5 um2 of gate on EN
XCC VDD CLR VDD VDD sg13_lv_pmos w=3u l=2u ng=1         $ 6 um2 of gate, inverted while CLR is below VDD - |Vtp|

* GATE
* NAND2: drives the final inverter's 13 fF in ~60 ps, IN sees ~3 fF
* The series NMOS are about twice the PMOS strength, so both edges of nb match (duty).
XPA nb IN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XPB nb ENO VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XNA nb IN nx VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XNB nx ENO VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* final inverter: ~150 ps edges into 100 fF at tt, P/N 2:1 for equal edges (duty)
XP2 OUT nb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XN2 OUT nb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* estimated wiring (undrawn): 0.3 to 1.5 fF of short metal 1 inside, 2 fF for the route from RO
Cw1 nb VSS 1f
Cw2 nx VSS 0.5f
Cw3 IN VSS 2f
Cw4 ENO VSS 1f
Cw5 inb VSS 0.3f
Cw6 ck VSS 1.5f
Cw7 ckb VSS 1f
Cw8 m1 VSS 0.3f
Cw9 m1b VSS 0.3f
Cw10 q1 VSS 0.5f
Cw11 m2 VSS 0.3f
Cw12 m2b VSS 0.3f
Cw13 q2 VSS 0.5f
* The stack and slave nodes carry their own short wiring too (F103).
Cw14 s1 VSS 0.2f
Cw15 s2 VSS 0.2f
Cw16 s1p VSS 0.2f
Cw17 s1n VSS 0.2f
Cw18 s2p VSS 0.2f
Cw19 s2n VSS 0.2f
Cw20 f1p VSS 0.2f
Cw21 f1n VSS 0.2f
Cw22 f2p VSS 0.2f
Cw23 f2n VSS 0.2f
Cw24 eop VSS 0.2f
Cw25 CLR VSS 0.2f
.ends outbuf
