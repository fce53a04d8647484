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

| Point (CI run of 433f1fd) | V-I offset (mV) | OTA offset (mV) | OTA term (%/V) | Rest (%/V) | Supply (%/V) | Resolution (%/V) | V-I term against VREF (%/V) | Bandwidth (kHz) | Phase margin (°) |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.09 | +0.32 | +0.127 | +0.185 | +0.312 | 0.017 | +0.021 | 201.5 | 70.7 |
| tt sample 1 | +1.76 | -0.57 | -0.010 | +0.306 | +0.296 | 0.030 | -0.365 | 182.7 | 72.0 |
| tt sample 2 | -0.69 | -0.74 | -0.034 | +0.318 | +0.283 | 0.027 | +0.096 | 191.0 | 71.3 |
| tt sample 3 | +3.43 | -1.15 | -0.093 | +0.208 | +0.115 | 0.019 | -0.453 | 206.0 | 70.3 |
| ss | +0.09 | +0.20 | +0.142 | +0.520 | +0.663 | 0.027 | -0.021 | 119.6 | 76.7 |
| ss sample 1, after F89's mend (see below) | +1.67 | -0.69 | +0.007 | +0.659 | +0.666 | 0.015 | -0.392 | 127.3 | 76.7 |
| ss sample 2 | -1.32 | -0.89 | -0.043 | +0.586 | +0.542 | 0.019 | +0.169 | 89.8 | 79.4 |
| ss sample 3 | +4.12 | -1.31 | -0.115 | +0.534 | +0.420 | 0.011 | -0.627 | 142.9 | 74.9 |
| ff | +0.16 | +0.37 | +0.104 | +0.140 | +0.244 | 0.020 | +0.034 | 299.2 | 64.5 |
| ff sample 1 | +1.82 | -0.52 | -0.004 | +0.258 | +0.254 | 0.013 | -0.344 | 269.8 | 66.3 |
| ff sample 2 | -0.07 | -0.69 | -0.023 | +0.325 | +0.302 | 0.023 | +0.009 | 286.9 | 65.5 |
| ff sample 3 | +2.90 | -1.09 | -0.090 | +0.191 | +0.101 | 0.017 | -0.333 | 300.1 | 64.5 |

The figures come from `bash .ci/run` on a clean clone of commit 433f1fd, 2026-12-22, where each
model point of the sign-off printed them. There ss sample 1 gave no figure, because a TC run's clock
swung about its balance (F89). Its row is from `signoff sim signoff/nowvane.toml model --corner ss
--samples 2` on the work tree of 2f131f9, which mends that, the same day. The supply figure met
1 %/V in every sample, 0.10 to 0.67 %/V, and the V-I term shows what the same offsets would have added with the OTA on
VREF: up to −0.63 %/V (ss sample 3, whose amplifier offset was 4.1 mV). Before the change the
sign-off's draw gave 0.43, 0.80 and 0.11 %/V at ss samples 1 to 3 and 1.12 %/V at sample 4
(`signoff sim signoff/nowvane.toml model --corner ss`, ten-period runs, 2026-12-22).

The rest term moves by up to 0.2 %/V between the samples of a corner, and it is the
largest term at ss: the FVC's own sampling offset (F10), whose cures are a slower ramp at PHS or
bottom-plate sampling. The OTA's offset now costs about 0.09 %/V a millivolt, where the V-I
converter's cost 0.14 to 0.18 %/V a millivolt and was the larger of the two.

The balance runs behind each figure are judged by their convergence (F86). The supply ends run at
reltol 1e-5, clocked within 0.02% of their own balance, and must agree within 20 ppm with the same
run four periods shorter. The resolution column adds the two ends' convergence and a tenth of
their G_m correction.
