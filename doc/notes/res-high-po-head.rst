res_high_po head resistance
============================

Resistors sized from 325 Ohm/sq and a 680 Ohm head came out high.

Cause: at w = 0.35 um the kit's model gives about 960 Ohm of head and 995 Ohm/um of body at tt
(about 348 Ohm/sq), because the effective width is narrower than drawn.

Fix: every res_high_po in the design is sized from a simulation of its own length, not from the
sheet resistance. The 1 MOhm line is ten segments of 99.54 um.
