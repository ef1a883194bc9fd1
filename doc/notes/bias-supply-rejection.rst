Reference supply rejection
==========================

A plain beta multiplier would move about 3% from 1.62 V to 1.98 V, above the 2% that the 1 ms
start-up case needs, because a plain nfet's current moves about 10% per 0.9 V of drain even at
l = 8 um.

Fix: every NMOS of the core and of the outputs has a self-cascode top in nfet_01v8_lvt, whose lower
threshold holds the unit's drain near 0.1 V. The reference now moves at most 1.3% over the supply
range at every corner.
