Layout of the core
==================

dido_core (both OTAs, C1, C2 and the three lead capacitors) is drawn by ``layout/dido_core.py``
from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, ptap1, ntap1). The script reads the
device sizes, fingers and nets from the core's schematic, so the layout and the netlist that LVS
compares cannot drift apart. ``make gds`` writes build/gds/dido_core.gds, which is never
committed. The block is 171 um by 175 um.

.. image:: core_layout.png
   :width: 480

Floorplan
---------

Devices stand in rows, every PCell with one finger, and each row has a tie strip under it
(ptap1 under NMOS rows, ntap1 in the well under PMOS rows) and a routing channel above it.
From the bottom up:

.. list-table::
   :header-rows: 1

   * - Rows
     - Devices
     - Matching
   * - 1, 2
     - tail units of the loop units (damping, integrating, OTA2 loop)
     - each tail and its sink as a cross-quad of 2 um fingers, dummies at the ends
   * - 3, 4
     - tail units of OTA1's output pair and its five sinks
     - the second row in the reverse order of the first
   * - 5, 6
     - tail units of OTA2's output pair and its two sinks, the tail cascodes
     - as rows 3 and 4
   * - 7
     - the five input pairs, the sinks' drain devices
     - ABBA with 5 um fingers, dummies at each pair's ends
   * - 8
     - loop mirrors
     - copy, diode, copy, with the pair's other diode beside them
   * - 9
     - output mirrors, every mirror cascode
     - fingers in one order and then in the reverse order

C1 and C2 stand side by side above the last channel, with the lead capacitors beside them.
Each plate leaves on a tab (TopMetal1 through TopVia1 for the top plate, Metal5 for the bottom
plate) and comes down to the top channel on a stack of vias.

Wiring
------

Every terminal is taken up on Metal2 into the channel above its row, where each net has a
Metal3 track. Tracks are packed by their extent (left-edge order). A net that appears in more
than one channel, and every port, has its own vertical Metal4 spine, placed near the median of
its terminals. Ports are labelled on their spines in the top cell. The script is the wiring of
this core and no general router.

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - Where
   * - DRC (kit deck), LVS, extraction
     - ``signoff run signoff/dido_core.toml``
   * - core_f0_100k on the extracted core, three corners
     - ``signoff run signoff/dido_core.toml``
   * - every row of the whole circuit on the extracted core
     - ``signoff run signoff/biquad.toml``
   * - LU.b and the wide-metal spacing (own script)
     - ``make kit-rules``, also part of ``make test``
   * - the core without its substrate ties fails LU.b
     - fault no_substrate_ties in ``signoff/biquad.toml``

The wiring adds about 110 fF on n1 and 105 fF on n2 and g2 together, which C1 and C2 give up.
The reasons for the fingers are in the note on the fingers of the drawn core.
