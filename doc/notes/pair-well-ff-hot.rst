Input pair out of saturation at ff_hot
======================================

With the buffer input at 0.15 V at ff_hot, the input pair's drain-gate margin was -0.27 V with its
well tied to the common source.

Cause: the LVT threshold at ff_hot is only about 0.21 V without body effect, so the drain (the
mirror's gate-source voltage) stood well above the gate plus threshold.

Fix: the pair's well goes to vdd, which adds about 0.2 V of body effect. The tail still keeps
0.46 V of source-drain at ss_cold with the inputs at 0.5 V, so the headroom case is unaffected.
