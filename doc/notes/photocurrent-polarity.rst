Photocurrent polarity
=====================

The first whole front-end benches drove the TIA output up to 0.77 V at full scale, and both
transimpedances read negative in ``dc`` at tt.

Cause: the photocurrent source was written as ``Iphoto iin 0``, which draws current out of ``iin``.
The feedback then sources the current from ``tia_out``, which rises above 0.5 V.

Fix: the photodiode injects its current into ``iin`` (``Iphoto 0 iin``), so the current leaves
through the feedback network into ``tia_out``, which falls to about 0.23 V at 90% of full scale.
Every bench now writes the source this way.
