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

TERMS_TABLE

The rest term is the same in every sample of a corner to within about 0.1 %/V, and it is the
largest term at ss: the FVC's own sampling offset (F10), whose cures are a slower ramp at PHS or
bottom-plate sampling. The OTA's offset now costs about 0.1 %/V a millivolt, where the V-I
converter's cost 0.14 to 0.18 %/V a millivolt and was the larger of the two.

The balance runs behind each figure are judged by their convergence (F86). The supply ends run at
reltol 1e-5, clocked within 0.02% of their own balance, and must agree within 20 ppm with the same
run four periods shorter. The resolution column adds the two ends' convergence and a tenth of
their G_m correction.
