Nulling resistor too large
==========================

The first loop runs showed a flattened loop gain and crossovers stretched to 8 to 13 MHz.

Cause: the 2.95 kOhm nulling resistor put the left-half-plane zero near 4.4 MHz, inside the loop's
bandwidth.

Fix: the resistor is 1.96 kOhm, still above 1/gm6 (about 0.6 kOhm), so the zero stays in the left
half plane but above the crossover.
