# Supply sensitivity: the terms and the OTA's reference

The loop balances the charge that C_S takes each FVC period against I_FVC·T. The V-I converter's
amplifier holds SENSE, the tap of R_REF, at VREF, so I_FVC = V(SENSE)/R_REF, and the OTA integrates
until V_H equals its reference. With the OTA referred to VREF, as first built,

    F = N·(VREF + V_os,vi) / (R_REF·C_S·(VREF + V_os,ota + δ))

where V_os,vi is the amplifier's offset, V_os,ota the OTA's and δ the FVC's own sampling offset.
Since VREF = VDD/2, a fixed offset costs V_os/(2·VREF²) of supply sensitivity, 0.14 %/V a millivolt
at tt, and the amplifier's 8 µm² input pair gave offsets of about 1.5 mV sigma.

We now take SENSE itself to the OTA as its reference. vi_conv has SENSE as its last port, and the
top level wires it to the OTA's VREF input (VPRE stays on VREF). Then

    F = N·V(SENSE) / (R_REF·C_S·(V(SENSE) + V_os,ota + δ))

and the amplifier's offset and finite gain divide out of F. What is left is the OTA's offset and the
FVC's own term. The change costs no current and no area beyond a 50 µm route beside IOTA (10 fF
estimated). SENSE sees the OTA's two reference-side gates (about 50 fF), well inside what the V-I
loop's compensation allows, and the vi_start bench loads it with them.

The other cures were weighed against the same equation. A VREF that does not follow VDD would take
every fixed offset out, but it needs a reference block with its own start-up, and the specification
asks for a resistor divider. Larger input pairs shrink the offsets only as the square root of area,
and chopping adds clocks to two slow loops.

## Terms per sample

Each model point prints the supply figure's terms from its two supply ends (scripts/bench.py,
supply_terms): the OTA term is what its offset (V_H at balance less SENSE) takes off as a share of
SENSE, the rest is the FVC, the current mirror and the switches, and the V-I term is what the
amplifier's offset (SENSE less VREF) would add against VREF with the OTA on VREF. The V-I term is
no longer part of F. The offsets are given at 1.14 V.

| Point (CI run of 0e1b9f3) | V-I offset (mV) | OTA offset (mV) | OTA term (%/V) | Rest (%/V) | Supply (%/V) | Resolution (%/V) | V-I term against VREF (%/V) | Bandwidth (kHz) | Phase margin (°) |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.04 | +0.29 | +0.095 | +0.154 | +0.248 | 0.021 | +0.044 | 222.9 | 69.3 |
| tt sample 1 | +1.72 | -0.60 | -0.024 | +0.290 | +0.266 | 0.013 | -0.340 | 200.9 | 70.8 |
| tt sample 2 | -0.75 | -0.78 | -0.059 | +0.322 | +0.263 | 0.015 | +0.131 | 211.6 | 70.1 |
| tt sample 3 | +3.38 | -1.18 | -0.112 | +0.200 | +0.088 | 0.018 | -0.430 | 226.0 | 69.1 |
| ss | +0.00 | +0.09 | +0.041 | +0.475 | +0.516 | 0.016 | +0.049 | 181.5 | 72.1 |
| ss sample 1 | +1.59 | -0.77 | -0.056 | +0.643 | +0.587 | 0.019 | -0.326 | 181.8 | 72.6 |
| ss sample 2 | -1.43 | -0.98 | -0.112 | +0.536 | +0.424 | 0.032 | +0.256 | 152.4 | 74.2 |
| ss sample 3 | +4.03 | -1.35 | -0.151 | +0.572 | +0.421 | 0.014 | -0.560 | 206.8 | 70.8 |
| ff | +0.14 | +0.36 | +0.108 | +0.168 | +0.277 | 0.016 | +0.045 | 318.5 | 63.4 |
| ff sample 1 | +1.80 | -0.53 | -0.003 | +0.286 | +0.283 | 0.029 | -0.338 | 283.4 | 65.6 |
| ff sample 2 | -0.11 | -0.71 | -0.045 | +0.345 | +0.300 | 0.034 | +0.026 | 293.5 | 65.2 |
| ff sample 3 | +2.87 | -1.10 | -0.099 | +0.196 | +0.097 | 0.015 | -0.321 | 310.7 | 63.8 |

The figures come from `bash .ci/run` on a clean clone of commit 0e1b9f3, 2026-12-23, where each
model point of the sign-off printed them, and scripts/supply_table.py lists them from that run's
folder. The supply figure met 1 %/V in every sample, 0.09 to 0.59 %/V, and the V-I term shows what
the same offsets would have added with the OTA on VREF: up to −0.56 %/V (ss sample 3, whose
amplifier offset was 4.0 mV). Before the change the sign-off's draw gave 0.43, 0.80 and 0.11 %/V at
ss samples 1 to 3 and 1.12 %/V at sample 4 (`signoff sim signoff/nowvane.toml model --corner ss`,
ten-period runs, 2026-12-22).

The rest term moves by up to 0.2 %/V between the samples of a corner, and it is the
largest term at ss: the FVC's own sampling offset (F10), whose cures are a slower ramp at PHS or
bottom-plate sampling. The OTA's offset now costs about 0.09 %/V a millivolt, where the V-I
converter's cost 0.14 to 0.18 %/V a millivolt and was the larger of the two.

The balance runs behind each figure are judged by their convergence (F86). The supply ends run at
reltol 1e-5, clocked within 0.02% of their own balance, and must agree within 20 ppm with the same
run four periods shorter. The resolution column adds the two ends' convergence and a tenth of
their G_m correction.
