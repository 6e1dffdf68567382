Band-pass f0 against the mean photocurrent
==========================================

At DC every current into n1 is taken by OTA2's loop unit, so the mean photocurrent pushes n2 away
from vcm and lowers gm2 by about 1 − (I/It)². f0 therefore falls as the mean rises, most in the
10 kHz range, where the tail is near 19 nA. The rows are taken at a mean of 30 nA (100 kHz range)
and 3 nA (10 kHz range).

Bench ``f0_mean`` runs an AC sweep of the whole circuit at each mean and takes f0 from the
band-pass response as the ac_hi and ac_lo benches do, so its points at 30 nA and 3 nA equal their
f0. The slope is taken from the means on either side of the row mean (20 and 40 nA, 2 and 4 nA).
No row holds these figures. The bench is run by ``make f0-mean`` at tt, ss_cold and ff_hot.

.. list-table:: f0 in kHz against the mean, schematic, ``make f0-mean`` (``signoff sim signoff/biquad.toml f0_mean --corner CORNER``), run on the circuit of the design review's L1 to L9 repairs
   :header-rows: 1

   * - Range and mean
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz range, 10 nA
     - 97.89
     - 87.69
     - 112.1
   * - 100 kHz range, 30 nA
     - 96.95
     - 86.72
     - 111.3
   * - 100 kHz range, 60 nA
     - 93.39
     - 82.97
     - 108.2
   * - 100 kHz range, 100 nA
     - (20.04)
     - (80.18)
     - 100.3
   * - slope at 30 nA
     - −0.078 %/nA
     - −0.091 %/nA
     - −0.060 %/nA
   * - 10 kHz range, 1 nA
     - 9.895
     - 8.898
     - 10.87
   * - 10 kHz range, 3 nA
     - 9.748
     - 8.750
     - 10.75
   * - 10 kHz range, 5 nA
     - 9.481
     - 8.474
     - 10.52
   * - 10 kHz range, 10 nA
     - (10.76)
     - (9.585)
     - (9.486)
   * - slope at 3 nA
     - −1.06 %/nA
     - −1.21 %/nA
     - −0.82 %/nA

Figures in parentheses lie above the input range of their range and corner (101.5 nA and 88.2 nA
at tt and ss_cold in the 100 kHz range, and 9.66, 8.13 and 8.21 nA at tt, ss_cold and ff_hot in
the 10 kHz range, bench ``input_range``). There the follower's clamp takes part of the mean and
the band-pass peak is no longer that of the biquad. The input range less the peak of the tone
does not bound the mean that a range accepts. At that mean in the 100 kHz range at
ss_cold, the full-scale THD and f0 under mismatch already miss their rows. The datasheet gives
the rows' mean as the mean with acl low.

With the core drawn, ``make f0-mean`` was run again on 2026-12-25 (extracted core, follower and
bias tree as schematics). The points at 30 nA and 3 nA equal the f0 rows' nominal figures.

.. list-table:: f0 in kHz against the mean, extracted core, ``make f0-mean``
   :header-rows: 1

   * - Range and mean
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz range, 10 nA
     - 99.47
     - 89.24
     - 113.72
   * - 100 kHz range, 20 nA
     - 99.12
     - 88.88
     - 113.41
   * - 100 kHz range, 30 nA
     - 98.49
     - 88.22
     - 112.85
   * - 100 kHz range, 40 nA
     - 97.56
     - 87.24
     - 112.04
   * - 100 kHz range, 60 nA
     - 94.81
     - 84.34
     - 109.65
   * - 100 kHz range, 100 nA
     - (20.10)
     - (81.04)
     - 101.59
   * - slope at 30 nA
     - −0.079 %/nA
     - −0.093 %/nA
     - −0.061 %/nA
   * - 10 kHz range, 1 nA
     - 10.06
     - 9.053
     - 11.03
   * - 10 kHz range, 2 nA
     - 9.993
     - 8.992
     - 10.98
   * - 10 kHz range, 3 nA
     - 9.900
     - 8.899
     - 10.91
   * - 10 kHz range, 4 nA
     - 9.778
     - 8.773
     - 10.80
   * - 10 kHz range, 5 nA
     - 9.624
     - 8.613
     - 10.67
   * - 10 kHz range, 10 nA
     - (10.83)
     - (9.680)
     - (9.614)
   * - slope at 3 nA
     - −1.08 %/nA
     - −1.23 %/nA
     - −0.83 %/nA

Figures in parentheses lie above the input range of the sign-off run on the same circuit (bench
``input_range``: 101.5, 88.2 and 123.5 nA in the 100 kHz range, 9.66, 8.13 and 8.21 nA in the
10 kHz range), or, at 100 nA and tt, 1.5 nA below it. There the band-pass peak is no longer that
of the biquad, so the mean that a range accepts is taken below these points.
