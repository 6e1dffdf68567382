Output units carried DC at zero input
=====================================

The output pairs of both OTAs passed half of each output through an NMOS turn-around, a 1 um by
4 um diode under an ncu cascode with its copies. The lv NMOS has so low a threshold that this
diode's gate-source voltage (0.23 V at 100 nA and 0.15 V at 10 nA at the typical corner) cannot
hold both its own drain and its cascode in saturation. The cascode of the diode sat at 59 mV and
18 mV against a vdsat of 110 mV, so the diode ran at a lower drain voltage than its copies and the
copies gave about 1% more current. At zero input bp read -1.48 nA in the 100 kHz range at the
typical corner (bench ``out_dc``, schematic). The gate-source voltage falls to 0.07 V at 10 nA at
the fast corner and 70 °C, so no choice of the nc line or of the diode's size can saturate this
branch in the 10 kHz range.

Each output unit now works like the loop units. It copies the PMOS diode of its output pair twice
into the pin against a sink built like the tail (the tail cell on nb1 or nb2 with nbc), so the
core has no NMOS cascode left on a mirror. Its gain is set by the PMOS copies alone, and the sink
carries DC only. The nc line of the bias tree had no load left, so its generator was taken out and
the line is held at vss. The core still has the nc port, which can be dropped when the core is
drawn.

The supply current at the typical corner in the 100 kHz range rose from 5.38 uA to 5.73 uA (bench
``idd``, schematic). Each of the seven output units now carries its whole tail current from vdd
to vss instead of half of it, which adds 0.68 uA, and the turn-around branches (0.29 uA) and the
nc generator (about 0.05 uA) are gone.

Results
-------

The figures below come from bench ``out_dc`` on the schematic. Cascode margin is the least
vds - vdsat over the cascodes of every copy, sink and tail in the core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cascode margin, 100 kHz and 10 kHz range
     - bp at zero input, 100 kHz and 10 kHz range
   * - tt
     - 149 mV, 238 mV
     - -0.82 nA, -0.06 nA
   * - ss_cold
     - 148 mV, 176 mV
     - -0.86 nA, -0.07 nA
   * - ff_hot
     - 135 mV, 227 mV
     - -0.04 nA, +0.53 nA
   * - ff_hot at 1.08 V
     - 129 mV, 213 mV
     - +0.19 nA, +0.53 nA

Remaining DC
------------

The outputs that carry a direct term of the follower (lp through zl, and br, hp and ap) showed
DC at zero input, up to 3.9 nA in the 100 kHz range and 1.9 nA in the 10 kHz range on lp at the
fast corner. The bench prints the follower's own error on zl (``zl_hi_na``, ``zl_lo_na``), which
was 3.3 nA of it in the 100 kHz range there. That part has since been repaired (see the note on
the follower's DC error at zero input).

The cascodes of the diode branches are printed apart (``casc_diode_hi_mv``, ``casc_diode_lo_mv``).
The loop units' diodes are 18 um by 2 um, and their gate-source voltage at 10 nA (0.11 V at the
fast corner and 70 °C) is too small for a cascoded diode, so their cascodes stay in the linear
region and the diode's drain sits up to 108 mV below its copies' (``diode_vds_lo_mv``). The loop
copies then run 1.7% to 2.7% high in the 10 kHz range at that corner, and the integrating unit's
offset moves v1, which is the 0.53 nA on bp there. Mending this needs the loop units' diodes
without a cascode and a pc line that follows their gate-source voltage, which changes the units
that set f0 and Q, so it was not done here.
