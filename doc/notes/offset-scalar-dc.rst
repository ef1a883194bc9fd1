Offset bench on a one-point sweep
=================================

Every one of the 40 mismatch runs of ``offset`` failed with "indexing a scalar".

Cause: a ``.dc`` with a single point returns scalars, and the deck indexed them.

Fix: the sweep takes two points (0 and 1 nA of photocurrent) and the figure is read at the first.
An ``op`` was not used because a failed operating point silently becomes a transient one.
