Temperature sweeps that follow no branch
========================================

A first ``bias_sweep`` used ``.dc temp`` up and down. Under signoff every sweep point needed
gmin stepping at cold temperatures, and the up and down curves could not differ even in principle.

Cause: signoff runs ngspice with ``ngbehavior=hsa``, in which ``.dc`` solves every sweep point
from scratch. A sweep then follows no branch, so a second operating point reached only by
continuation would never show up.

Fix: each of the four curves is a loop of operating points at 5 C steps, each seeded through
``.nodeset`` parameters with the solution of the point before (``alterparam`` and ``reset``).
Gmin or source stepping at any point after the first of a curve reads as a failure. The seeds
include the opamps' inner nets (``x1``, ``x2``, ``tail``), because Newton otherwise fails on the
opamp's high-gain node at ff_hot above 35 C. A rename of those nets in the opamp shows up as stepping.
