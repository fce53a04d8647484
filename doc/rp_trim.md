# R_P fine trim

The fine trim sets the absolute frequency after the C_S search. A C_S step moves F by 0.47 to 0.67%,
so the search can leave up to ±0.34%, and the fine trim then adds resistance to R_P in steps of
about 0.04% of F. It sits in vi_conv at the foot of R_P, between R_P and VSS, so that I_REF =
V_REF/(R_P + R_T + β·R_N) with R_T set by the 5-bit code RP.

We build R_T from 31 equal rppd units of 48 Ω (w 9.5 µm, l 1.5 µm). Bit k is 2^k units in series,
and the bits are stacked from bit 4 below R_P down to bit 0 at VSS. At this length the kit's head
resistance, with its TC1 of −950 ppm/°C, is 15% of a unit and cancels the body's +170 ppm/°C. The
unit's chord TC from −40 to 125 °C is +10 ppm/°C at tt, +24 at ss and −6 at ff. A trim of rppd
alone would move the trimmed TC by about 2 ppm/°C across the codes.

Each bit has two NMOS switches. The through switch M_Tk closes the path through the bit's units
when RP_k is high, and the bypass M_Bk shorts the bit when RP_k is low. Exactly one switch of each
bit carries I_REF at any code, so R_on is the same at every code and never enters a step. Only the
fixed sum of five R_on stays in R_REF. The switches sit at VSS, where their gates see the whole VDD.

The switches' gates are driven by local gates from EN and RP_k. With EN low every trim switch is
open, because the on switches' gate current would otherwise flow from VDD and the code lines while
the converter is off. A 1 µm NMOS then holds the foot of R_P at VSS, so RTOP and SENSE rest at 0 V
as before (F95).

The gate current of the on switches also sets their widths. It leaves each switch into the string
and flows to VSS through the bits below, so each bit reads heavier by the gate current of the
switches above it over I_REF. The widths therefore taper from 400 µm at bit 0 to 80 µm at bit 4
(F94). A narrower switch trades gate current against R_on one for one at a given length, and a
longer one is worse on both.

Code 16 adds 16 units and the five R_on. R_P is shorter by that amount (l from 224 to 222.45 µm),
so every existing R_N and C_S code, and every first guess, stays valid at code 16.

## Ports

| Port | Cell | Direction | Description |
|---|---|---|---|
| RP0..RP4 | vi_conv, after RNF15 | input | fine trim code, binary; RP_k high adds 2^k units to R_P, so a higher code gives a lower F |
| RP0..RP4 | nowvane, after CS6 | input | to vi_conv |

The code is static. The benches and the scripts' code sources hold it at code 16 (RP_MID in
scripts/blocks.py) unless told otherwise.

## Design figures

Standalone runs of the trim network alone (4.8 µA into its top) and of single devices, at each
corner's supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| Unit, 27 °C | 48.37 Ω | 52.47 Ω | 44.27 Ω |
| Sum of the five R_on, 27 °C | 19.3 Ω | 21.5 Ω | 18.6 Ω |
| Sum of R_on as a share of R_REF (R_N 128) | 0.016% | 0.016% | 0.017% |
| Sum of R_on, −40 / 125 °C | 17.3 / 23.7 Ω | 19.4 / 26.3 Ω | 16.4 / 23.1 Ω |
| Gate current of the on switches, 27 °C / 125 °C | 40 / 68 nA | 7 / 11 nA | 218 / 377 nA |

At tt the sum of R_on falls by 20 Ω/V with VDD (1.14 to 1.26 V), which raises F by 0.017 %/V at
every code, and it rises by 0.039 Ω/°C, 0.32 ppm/°C of R_REF, also at every code. An off bypass
conducts about 0.09 µS per µm of width at ff, 125 °C, with a few mV across it, which takes 4 Ω
(0.09 LSB) off bit 4 there and less elsewhere. The estimated area of vi_conv (scripts/area.py) grows
from 14,938 to 20,343 µm², of which the switches take about two thirds.

## Results

The block bench benches/vi_rp.sp starts the converter from EN rising and counts RP up from 0 to 31
in one transient, 8 µs a code, and reads I_FVC over the last 3 µs of each code. F goes as I_FVC, so
`measure_rp_trim(pt)` in scripts/blocks.py returns I_FVC(code)/I_FVC(16) at 27 °C for the model
and prints the figures below from the same table at −40, 27 and 125 °C. Steps and range are shares
of F at code 16. The TC shift is the chord of d/dT ln(I(31)/I(0)) from −40 to 125 °C. Each corner
takes three runs of about 35 s.

| Figure (R_N 128) | tt, 1.2 V | ss, 1.14 V | ff, 1.26 V | Requirement |
|---|---|---|---|---|
| Step, smallest / largest, 27 °C | 0.0387 / 0.0403% | 0.0383 / 0.0392% | 0.0366 / 0.0421% | at most 0.05% |
| Range, codes 0 to 31, 27 °C | 1.229% | 1.201% | 1.265% | at least 1.0% |
| Range at −40 / 125 °C | 1.227 / 1.226% | 1.197 / 1.203% | 1.265 / 1.260% | |
| DNL, least / most | −0.024 / +0.017 LSB | −0.011 / +0.013 LSB | −0.104 / +0.033 LSB | monotonic |
| TC shift across the codes | +0.05 ppm/°C | −0.36 ppm/°C | +0.35 ppm/°C | at most 2 ppm/°C |
| I_FVC at code 16 against the cell without the trim | −0.005% | +0.010% | −0.023% | within 0.1% |

Two mismatch draws at tt (the kit's mismatch sections for the MOS devices and resistors, seeds 11
and 12) gave a range of 1.223 and 1.235% and a DNL from −0.043 to +0.025 LSB.

The largest step at ff is the 1/R curve of the table (steps shrink towards code 31) plus the DNL.
The largest DNL at ff is the step from code 15 to 16, where the gate current of bits 1 to 4 is
seen by the weight of bits 0 to 3. At code 16 the trim replaces 774 Ω of R_P's rppd by units of
nearly zero TC, which moves I_FVC's TC at tt by +0.85 ppm/°C (−40 to 125 °C, R_N 128), about 0.7 of
an R_N code of the TC trim. The start-up from EN at −40 °C and 1.14 V is unchanged (8.48 µs at ss,
4.58 at ff and 5.44 at tt, benches/vi_conv.sp), and with EN low the converter draws 3.9 nA at tt,
43.8 nA at ss (125 °C) and 4.1 nA at ff, against 3.5, 41.1 and 3.6 nA before the trim.

## Check on the balance bench

The balance frequency of the V-I converter, FVC and OTA bench follows the table. At tt, 27 °C, R_N
128 and C_S 64, with V_CNTRL held at 0.631 V and the schematic fvc_core:

| R_P code | Balance F | F/F(16) | I_FVC ratio | Difference |
|---|---|---|---|---|
| 16 | 67.6212 MHz | 1 | 1 | |
| 0 | 68.0516 MHz | 1.0063649 | 1.0063744 | −0.0009% of F |
| 31 | 67.2218 MHz | 0.9940943 | 0.9940879 | +0.0006% of F |

Each balance was clocked within 0.02% of its result (`balance(..., fine=True)` in scripts/blocks.py),
with a resolution of 7, 3 and 20 ppm at codes 16, 0 and 31. The I_FVC ratios are the tt table
above.

## Runs

All on 2026-12-23, standalone through scripts/spice_run.py:

- `measure_rp_trim(Point(corner, 27, VDD, dir), rn=128)` of scripts/blocks.py at tt (1.2 V), ss
  (1.14 V) and ff (1.26 V), each running benches/vi_rp.sp at −40, 27 and 125 °C.
- benches/vi_conv.sp at tt, ss and ff, with the cell as committed and with the cell before the trim,
  for code 16 and the off current at the corners, the start-up at −40 °C and 1.14 V, and at tt at −40
  and 125 °C for the TC at code 16.
- `balance()` of scripts/blocks.py at tt, 27 °C, for R_P codes 16, 0 and 31, with the code written
  into its codes file.
- benches/vi_rp.sp at tt, 27 °C, R_N 128, with a header of the kit's mismatch sections and
  `.option seed` 11 and 12.
- The trim network alone at tt, ss and ff, −40, 27 and 125 °C, and at tt at 1.14 and 1.26 V.

Not run: the model and loop benches, the closed loop and the sign-off. The logic does not drive RP
yet, so the top level's RP inputs are tied by the decks and scripts to code 16.
