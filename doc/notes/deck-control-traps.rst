Control-language traps in the bias decks
========================================

Several bias decks failed before simulating anything.

- ``.if`` and ``.endif`` in a deck broke the kit's model parse ("Undefined parameter [crdlm5]").
  ``bias_ic`` carries two copies of the bench instead, one with the start node free and one held.
- Under signoff, ``alterparam x={... vdd ...}`` fails after ``reset`` ("Undefined parameter
  [vdd]"). The decks pass numbers computed in ``.control``.
- Vectors made with ``let`` after an analysis are lost when the plot changes, so every store is
  made before the first analysis.
- ``wrdata`` with ``wr_singlescale`` needs ``setscale`` in a new plot, and a vector named
  ``temperature`` clashed with a built-in name.
- In the loop bench, ngspice rejected ``if $x eq 'low'`` string tests and dropped ``let`` vectors
  after each ``ac``. The bench loops over numbers with ``foreach`` and keeps its state in ``set``
  variables.
