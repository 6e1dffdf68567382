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

.. list-table:: f0 in kHz against the mean, schematic, ``signoff sim signoff/biquad.toml f0_mean --corner CORNER``
   :header-rows: 1

   * - Range and mean
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz range, 10 nA
     - 98.25
     - 88.01
     - 113.0
   * - 100 kHz range, 30 nA
     - 97.27
     - 87.10
     - 111.9
   * - 100 kHz range, 60 nA
     - 93.60
     - 83.39
     - 108.3
   * - 100 kHz range, 100 nA
     - 82.20
     - 114.4
     - 98.52
   * - slope at 30 nA
     - −0.080 %/nA
     - −0.087 %/nA
     - −0.072 %/nA
   * - 10 kHz range, 1 nA
     - 9.906
     - 8.914
     - 11.17
   * - 10 kHz range, 3 nA
     - 9.774
     - 8.813
     - 10.93
   * - 10 kHz range, 5 nA
     - 9.525
     - 8.587
     - 10.58
   * - 10 kHz range, 10 nA
     - 8.295
     - 7.374
     - 9.121
   * - slope at 3 nA
     - −0.97 %/nA
     - −0.92 %/nA
     - −1.36 %/nA

At 10 nA the 10 kHz range is below the specification's 8 kHz at ss_cold, and n2 sits 37 to 47 mV
from vcm. At ss_cold a mean of 100 nA is above the DC range of the follower's first mirror (about
88 nA at 0 °C), and the band-pass peak found there (114.4 kHz) is no longer that of the biquad. The
mean that each range accepts is therefore a datasheet limit until a sink removes the mean ahead of
the loop.
