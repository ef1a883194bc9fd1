Start-up pull-down at ff_cold
=============================

At ff_cold the start node sat at 0.79 V with the injector half on, and the reference moved 7.4%
over the supply range.

Cause: a single w=0.42 l=20 um pull-down sank 6.7 uA, more than the 3.7 uA mirror copy that is
meant to lift the start node to vdd.

Fix: four w=0.5 l=20 um devices in series sink 0.5 to 1.7 uA over the corners, so the copy wins by
at least two to one and the injector turns fully off. w=0.42 at l=20 was avoided because it stops
ngspice at ss with a non-positive pclm.
