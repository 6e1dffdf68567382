Kit rules measured by the project
================================

Two rules of the SG13G2 kit are measured on the drawn core by a script of the project's own, in
addition to the kit's DRC deck. They are latch-up rule LU.b and the spacing beside wide metal.
``tools/kit_rules.py`` reads a GDS file with the ``klayout`` Python module, takes the flat contents
of its top cell and prints one line for each rule with its number of violations and the bounding
boxes of the first three, in um. The last line is ``kit rules PASS``, or ``kit rules FAIL:``
followed by the rules that failed.

.. code-block:: none

   python tools/kit_rules.py build/gds/dido_core.gds [--top CELL]

``make kit-rules`` runs it on ``build/gds/dido_core.gds`` with ``$(LAYOUT_PYTHON)``, which
defaults to ``$PYTHON_EXE``, and ``make test`` runs it before the sign-off. On the drawn core of
2026-12-25 every rule has zero violations. The planted fault no_substrate_ties, the core drawn
without its ptap strips, fails LU.b.

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every rule has zero violations
   * - 1
     - at least one violation
   * - 2
     - the file is missing or unreadable, has no top cell or several without ``--top``, or its top
       cell holds no shapes

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer/datatype
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - nBuLay
     - 32/0
   * - Metal1, Metal2, Metal3, Metal4, Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
   * - TopMetal2
     - 134/0

TopMetal1 has no wide-metal rule here and is not read.

LU.b
----

Every part of an N+ area outside a well must lie within 20 um of a substrate tie. The N+ area is
Activ not covered by pSD and outside both NWell and nBuLay. Its channel under GatPoly is counted
as N+ area, as in the kit's deck. A substrate tie is Activ covered by pSD outside NWell that
overlaps at least one Cont. A pSD tap without a contact is not a tie.

The ties are grown by a 20 um disc (a 128-sided polygon whose vertices lie on or just inside the
circle), and any N+ area left outside that halo is a violation. The halo is exact along the axes
and errs on the strict side by less than 8 nm elsewhere. A ring of ties is grown inwards as well,
so N+ area more than 20 um inside a guard ring fails. A layout with N+ area and no tie fails
with the note ``no substrate tie``. A layout without N+ area passes.

Note that the kit's own LU.b is weaker. It flags an N+ shape only when no part of it touches the
grown ties, so a long N+ area whose near end lies within 20 um of a tie passes the kit's deck even
where its far end is 40 um away. The kit also needs no contact in its tie and grows the ties in
0.5 um steps with octagon corners.

Wide-metal spacing
------------------

The wide part of a line is what is left after the layer is shrunk by half the width threshold and
grown back, so a line exactly at the threshold is not wide. The space from the wide part to any
other shape of the same layer, or to another part of the same polygon across a notch, is measured
with projection metrics. It counts only where the two facing edges overlap by more than the run
threshold. A space equal to the least space passes.

.. list-table::
   :header-rows: 1

   * - Row
     - Layer
     - Width above
     - Run above
     - Least space
     - Kit rule
   * - ``wide_space.Metal1``
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
     - M1.e
   * - ``wide_space.MetalN``
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
     - Mn.e
   * - ``wide_space_10um.Metal1``, ``wide_space_10um.MetalN``
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
     - M1.f, Mn.f
   * - ``wide_space.TopMetal2``
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um
     - TM2.bR

The check runs without shielding, because the wide part lies on the edges of its own line and
would hide every space beside it. A space seen from both sides, as between two wide lines, is
merged into one marker and counted once. The kit's deck runs TM2.bR only when its recommended
rules are enabled and leaves inductors out of it. The script has no inductor layer and checks all
of TopMetal2.

Tests
-----

``tests/test_kit_rules.py`` draws small layouts with known answers and runs the script on each.
It uses pytest's own interpreter when that imports ``klayout.db``, and otherwise
``$LAYOUT_PYTHON`` or ``$PYTHON_EXE``. The tests fail rather than skip when neither can import it.
