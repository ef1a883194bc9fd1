Buffer stuck above its input at 0.15 V
=======================================

With its input at 0.15 V at tt, the unity-gain follower settled at 0.305 V.

Cause: the second-stage NMOS (W/L 20) could not sink its 100 uA load current with its drain at 0.15 V.
Its gate rose to find the current, which lifted the pair's drain and took the input pair out of
saturation.

Fix: the second-stage device is W/L 80 (40/0.5 um), so it sinks the load current at 0.15 V with its
gate near the mirror voltage. At ss_hot it now sinks 0.67 mA at 0.15 V against the 130 uA needed.
