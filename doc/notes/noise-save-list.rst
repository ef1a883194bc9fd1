Noise analysis with a save list
===============================

The ``noise`` bench stopped with "no data saved for Noise analysis", and the feedback network's
scratch noise bench printed only the frequency vector.

Cause: a ``save`` command issued before ``.noise`` limits the vectors that the noise analysis
keeps, and with only node voltages saved it keeps none.

Fix: the noise bench has no save list. Where a deck runs other analyses too, the noise runs come
before any ``save``.
