Mirror gate-source voltage at ff_hot
====================================

After the well change, the drain-gate margin went negative again at ff_hot once the bias current
rose to 1.35 times typical.

Cause: the NMOS mirror at W/L 5.3 needed 0.665 V of gate-source voltage at that current.

Fix: the mirror is W/L 10.7 with 600 um^2 a device. Its gate-source voltage stays near 0.58 V and
the margin is 0.063 V at ff_hot. gm3/gm1 is then 0.6 instead of 0.5, which the doubled area pays
for in flicker noise.
