DIDO-BIQUAD datasheet
=====================

DIDO-BIQUAD is a current-mode universal biquad for the readout channel of a photodiode, built as
hard IP in IHP SG13G2 from the kit's low-voltage MOS devices and MIM capacitors. One photodiode
current gives low-pass, band-pass, high-pass, band-reject and all-pass current outputs at once.
The range pin sets the band-pass centre frequency f0 to 100 kHz or 10 kHz at a Q of 1, untrimmed,
from a supply of 5.8 uA (100 kHz range) or 0.87 uA (10 kHz range) at tt.

A regulated common-gate current follower (dido_docf) holds the photodiode near 0.35 V and copies
its current into the first integrator node n1 and into the br, hp and ap pins. Two multiple-output
OTAs in weak inversion and two grounded MIM capacitors (dido_core) form a two-integrator loop.
gm2 sets f0 and gm1 the bandwidth, so Q is set by the ratio of the two tail currents. The bias tree
(dido_bias) derives every tail from the 100 nA PTAT reference and switches them by ten with the
range pin. The core is drawn (layout below) and every figure of the core is taken from its
extracted netlist. An ambient-light canceller (dido_acl), off unless its pin acl is high, removes
a mean photocurrent of up to 2 uA (0.2 uA in the 10 kHz range) ahead of the loop and restores it
at the outputs.

.. list-table:: Transfer functions, D(s) = s² C1 C2 + s C2 gm1 + gm2²
   :header-rows: 1

   * - Output
     - Transfer function from the pin current
   * - lp
     - gm2² / D
   * - bp
     - −s C2 gm1 / D
   * - br
     - (s² C1 C2 + gm2²) / D
   * - hp
     - s² C1 C2 / D
   * - ap
     - (s² C1 C2 − s C2 gm1 + gm2²) / D

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - iin
     - input
     - photodiode current, positive into the pin, held near 0.35 V
   * - rng
     - input
     - range select at CMOS levels, high selects 100 kHz
   * - acl
     - input
     - ambient-light canceller at CMOS levels, high turns it on, low leaves the specified circuit
   * - iref
     - input
     - 100 nA PTAT reference at 27 °C, sunk by a diode-connected NMOS
   * - lp, bp, hp, br, ap
     - output
     - currents into a next stage held near vdd/2, positive when they leave the pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - 0 °C to 70 °C
   * - reference
     - 100 nA at 27 °C, proportional to absolute temperature
   * - photodiode capacitance
     - 2 pF
   * - mean photocurrent, acl low
     - 30 nA in the 100 kHz range, 3 nA in the 10 kHz range
   * - mean photocurrent, acl high
     - up to 2 uA in the 100 kHz range, up to 0.2 uA in the 10 kHz range
   * - signal peak at full scale
     - 30 nA in the 100 kHz range, 3 nA in the 10 kHz range
   * - next stage
     - held near vdd/2, characterised with 10 kOhm and 0.5 pF

With acl low the characteristics hold at these conditions, and a mean above the one given for acl
low needs acl high. With acl high they hold for a steady light at a fixed range and after the step
up of the light that the canceller's section gives. A step of the range pin from the 10 kHz to the
100 kHz range or a fall of the light with acl high leaves bp without its signal for milliseconds
while the canceller's servo settles (ambient-light canceller, below). A step down of the range pin
with acl high has not been characterised. The range-step figure holds with acl low only. Beyond
these conditions rows of the specification are missed, as the sections on the input range and on the
photodiode capacitance describe.

The corners of the characterisation are tt (typical, 1.2 V, 27 °C), ss_cold (slow MOS, resistors
and capacitors, 1.08 V, 0 °C) and ff_hot (fast, 1.32 V, 70 °C).

Characteristics
---------------

Unless a line says otherwise, the figures come from the sign-off run ``signoff run
signoff/biquad.toml`` of 2026-12-25 with the canceller in place and acl low, with the core
extracted from its layout and the follower, the bias tree and the canceller as schematics. Every
bench of the specification's rows has a 2 pF photodiode and carries the rows' mean of 30 nA
(100 kHz range) or 3 nA (10 kHz range). Lines with samples give the range over 30 fixed-seed
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run, source
   * - f0, 100 kHz range, nominal
     -
     - 98.45 kHz
     - 88.20 kHz
     - 112.8 kHz
     - five, extracted
   * - f0, 100 kHz range, 30 samples
     - 80 to 120 kHz
     - 95.1 to 101.4
     - 84.9 to 91.3
     - 109.5 to 115.5
     - ac_hi, extracted
   * - f0, 10 kHz range, 30 samples
     - 8 to 12 kHz
     - 9.38 to 10.29
     - 8.40 to 9.30
     - 10.40 to 11.29
     - ac_lo, extracted
   * - Q, 100 kHz range, 30 samples
     - 0.85 to 1.15
     - 0.949 to 1.087
     - 0.924 to 1.066
     - 0.987 to 1.116
     - ac_hi, extracted
   * - Q, 10 kHz range, 30 samples
     - 0.85 to 1.15
     - 0.934 to 1.085
     - 0.908 to 1.067
     - 0.971 to 1.108
     - ac_lo, extracted
   * - lp gain at 1 kHz, 100 kHz range
     - ±0.5 dB
     - 0.01 dB
     - −0.09 dB
     - 0.08 dB
     - ac_hi, extracted
   * - bp THD, 30 nA peak at f0, 100 kHz range
     - 3% or less
     - 0.80%
     - 0.92%
     - 0.65%
     - thd, extracted
   * - bp noise, 1 kHz to 1 MHz, 100 kHz range, 2 pF photodiode
     - 1 nA rms or less
     - 0.77 nA
     -
     -
     - noise (.noise), extracted
   * - supply current, 100 kHz range
     - 6 uA or less
     - 5.77 uA
     -
     -
     - idd, extracted
   * - supply current, 10 kHz range (stretch)
     - 1.5 uA or less
     - 0.87 uA
     -
     -
     - idd, extracted
   * - bp settling after the range steps up, 2% band
     - 50 us or less
     - 23.5 us
     - 23.5 us
     -
     - settle, extracted
   * - largest gain error of the five outputs against D(s)
     - 1.5 dB or less
     - 0.96 dB
     - 0.69 dB
     - 1.26 dB
     - five, extracted
   * - largest phase error of the five outputs against D(s)
     - 20° or less
     - 14.7°
     - 13.4°
     - 16.7°
     - five, extracted
   * - ap phase at f0, 100 kHz range (stretch)
     - −190° to −170°
     - −190.1°, not met
     - −189.3°
     - −191.3°, not met
     - ac_hi, extracted
   * - ap phase at f0, 100 kHz range, 10 pF photodiode
     -
     - −195.5°
     - −194.8°
     - −197.0°
     - ac_hi_10p, extracted
   * - loop phase margin, 100 kHz and 10 kHz ranges
     - 45° or more
     - 53.1°, 53.4°
     - 54.0°, 54.2°
     - 51.8°, 52.6°
     - loop, extracted
   * - model f0 against the transistors, worst of both ranges
     - 3% or less
     - 0.19%
     - 0.18%
     - 0.37%
     - model, model and extracted

Mismatch of the output units is not met. The largest gain error of the five outputs over 30
samples at tt is 3.71 dB against 1.5 dB (sample 16, 11 samples above, run five with samples,
extracted). Each added device draws the samples anew, and the row read 2.42 dB with 10 samples
above before the canceller was added. Three attempts on the output units and four on the
follower did not bring it within the limit (note on gain error under mismatch). The project row
that holds it, tf_gain_mismatch, is accepted as out of reach within the supply and stands in the
pending list with its figure.

The all-pass phase at f0 is a stretch figure. It misses its window by 0.1° at tt and 1.3° at
ff_hot, since the canceller's sense copy loads the follower's output diode (note on the load of
the canceller's sense copy), and by 4.8° to 7.0° at every corner with a 10 pF photodiode. The
10 pF line has no row and comes from ``signoff sim signoff/biquad.toml ac_hi_10p --corner CORNER
--samples 0`` at each corner on 2026-12-25 with the canceller in place, the follower, the bias
tree and the canceller as schematics and the core extracted.

.. image:: five_responses.png
   :alt: gain and phase of the five outputs in both ranges

The five responses at tt, both ranges (``signoff sim signoff/biquad.toml five --corner tt
--samples 0``, extracted core, plotted by tools/plot_five.py in ``make plots``).

.. image:: f0_q_samples.png
   :alt: f0 against Q over 30 mismatch samples at three corners, both ranges

f0 against Q for the 30 mismatch samples at each corner, with the windows of the f0 and Q rows
(``signoff sim signoff/biquad.toml ac_hi`` and ``ac_lo`` with ``--samples 30`` at each corner,
extracted core, tools/plot_samples.py).

Input range and the mean photocurrent
-------------------------------------

The input range is the largest DC input, the mean and the peak of the signal together, that lp
follows within 1%. Above it the follower's clamp starts to take current and the pin rises. It is
the input range of lp's DC linearity only and is not an operating condition of the filter. At
ss_cold, with acl low and an input at this range, f0 and Q leave the windows of the
specification's rows. Bench input_range with acl low, extracted core, from the sign-off run of
2026-12-25:

.. list-table::
   :header-rows: 1

   * - Range
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - 100 kHz
     - 101 nA
     - 88.2 nA
     - 123 nA
     - 60 nA or more
   * - 10 kHz
     - 9.65 nA
     - 8.12 nA
     - 8.19 nA
     - 6 nA or more

With acl low no sink removes the mean ahead of the loop, so OTA2's loop unit carries the whole mean at DC and
loses transconductance with the square of the mean over its tail. f0 therefore falls as the mean
rises, by 0.079%/nA at a 30 nA mean in the 100 kHz range and by 1.08%/nA at a 3 nA mean in the
10 kHz range at tt. The band-pass f0 at each mean, from ``make f0-mean`` (bench f0_mean,
extracted core, run of 2026-12-25 with the canceller in place), with acl low, and at the
largest mean with acl high from the sign-off run's bench acl_ac:

.. list-table::
   :header-rows: 1

   * - Range, mean
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz, 10 nA
     - 99.41 kHz
     - 89.19 kHz
     - 113.6 kHz
   * - 100 kHz, 30 nA
     - 98.45 kHz
     - 88.20 kHz
     - 112.8 kHz
   * - 100 kHz, 60 nA
     - 94.80 kHz
     - 84.34 kHz
     - 109.6 kHz
   * - 100 kHz, 2 uA, acl high
     - 98.52 kHz
     - 88.71 kHz
     - 112.1 kHz
   * - 10 kHz, 1 nA
     - 10.05 kHz
     - 9.053 kHz
     - 11.03 kHz
   * - 10 kHz, 3 nA
     - 9.900 kHz
     - 8.899 kHz
     - 10.90 kHz
   * - 10 kHz, 5 nA
     - 9.624 kHz
     - 8.613 kHz
     - 10.67 kHz
   * - 10 kHz, 0.2 uA, acl high
     - 9.993 kHz
     - 9.034 kHz
     - 10.89 kHz

With acl low the specification's rows are met at the rows' mean of 30 nA and 3 nA, and a larger
mean needs acl high. The nominal f0 in the table above stays in its window up to 60 nA and 5 nA. At
ss_cold, though, a 58 nA mean in the 100 kHz range, which leaves room for the full-scale peak
within the input range, takes the THD of the full-scale tone at f0 above 3% and puts f0 of some
mismatch samples below 80 kHz. OTA2's loop unit loses transconductance fastest at ss_cold, and the
tone's peaks approach the follower's limit, which lp's DC line does not show. At 100 nA in the
100 kHz range at tt, just below that corner's input range, the band-pass response is no longer the
biquad's (note on f0 against the mean photocurrent).

Ambient-light canceller
-----------------------

With acl high, the canceller (dido_acl) holds the mean current that the loop carries at a
pedestal equal to each range's row mean, 30 nA in the 100 kHz range and 3 nA in the 10 kHz range,
up to a mean photocurrent of 2 uA and 0.2 uA. It senses the follower's output diode through one
more copy, integrates the copy's difference from the pedestal on a 10 pF MIM capacitor, and drives
a thick-oxide sink on the input pin that removes the mean above the pedestal. Three copies of the
sink restore the removed mean at lp, br and ap, so every output keeps its transfer function down
to DC. The pedestal is a share of OTA2's tail, so OTA2 carries the row mean at any light and f0
and Q stay where the specification's rows put them. The pedestal is not zero because the
follower passes only half a sink unit below zero, which would clip the negative peaks of a
full-scale tone. Below the pedestal the sink is off. With acl low the canceller draws no current
and the circuit is the specified one.

The servo is an integrator whose gain is set by a source resistor of the control device, 100 kOhm
in the 100 kHz range and 1.17 MOhm in the 10 kHz range, so its unity-gain frequency stays below
f0/50 in both. While a light step overloads the follower, a twin of the follower's clamp drives a
detector that discharges the integrator with a fifth of an OTA2 tail, until the sink has caught
up and the clamp is off.

Figures from the sign-off run ``signoff run signoff/biquad.toml`` of 2026-12-25, with the core
extracted and the follower, bias tree and canceller as schematics. f0 and Q are compared
with their values at the row mean with acl high, at ten times the row mean and at the largest
mean (the worse of the two is given).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Bench
   * - f0 shift, 100 kHz range
     - −0.14%
     - −0.09%
     - −0.67%
     - ±2%
     - acl_ac
   * - f0 shift, 10 kHz range
     - −0.18%
     - −0.10%
     - −0.93%
     - ±2%
     - acl_ac
   * - Q shift, both ranges
     - +0.0008
     - +0.0006
     - +0.0018
     - ±0.05
     - acl_ac
   * - lp gain at 1 kHz on 2 uA, 100 kHz range
     - +0.10 dB
     - −0.03 dB
     - +0.25 dB
     - ±0.5 dB
     - acl_ac
   * - input pin voltage, largest shift from the row mean
     - 0.02 mV
     - 0.01 mV
     - 0.16 mV
     - ±10 mV
     - acl_ac
   * - band-pass THD at full scale on the largest mean, worse range
     - 0.79%
     - 0.84%
     - 1.12%
     - 3%
     - acl_thd
   * - servo unity gain at 2 uA (100 kHz range)
     - 937 Hz
     - 612 Hz
     - 1393 Hz
     - 2 kHz
     - acl_loop
   * - servo unity gain at 0.2 uA (10 kHz range)
     - 92 Hz
     - 64 Hz
     - 135 Hz
     - 200 Hz
     - acl_loop
   * - servo phase margin, worst of four points
     - 89.7°
     - 89.8°
     - 89.6°
     - 60°
     - acl_loop
   * - light step to the largest mean, bp within 2%, 100 kHz range
     - 204 us
     - 240 us
     - 283 us
     - 2 ms
     - acl_step
   * - the same, 10 kHz range
     - 3.38 ms
     - 2.43 ms
     - 1.02 ms
     - 20 ms
     - acl_step
   * - input pin, highest during the light step, 100 kHz and 10 kHz range
     - 0.456 V, 0.322 V
     - 0.532 V, 0.389 V
     - 0.397 V, 0.239 V
     -
     - acl_step
   * - bp amplitude after a supply ramp on the largest mean, against settled
     - +0.03%
     - +0.09%
     -
     - ±2%
     - acl_start
   * - band-pass noise, 1 kHz to 1 MHz, 300 nA mean (2 uA mean)
     - 0.80 nA (0.90 nA)
     -
     -
     - 1 nA
     - acl_noise
   * - canceller supply at the row mean, 100 kHz and 10 kHz range
     - 66.5 nA, 12.7 nA
     -
     -
     - 150 nA, 30 nA
     - acl_idd
   * - canceller supply with acl low, 100 kHz and 10 kHz range
     - 0.67 nA, 0.73 nA
     -
     -
     - 1 nA
     - acl_idd

The restoring copies carry the mean from vdd. At the largest mean the canceller block draws
10.1 uA (2 uA mean) and 1.02 uA (0.2 uA mean) at tt (bench acl_idd): the control branch, the replica branch and
the three restoring copies each carry about the removed mean.

The servo follows a step up of the light, but with acl high a fall of the light and a step up of the
range pin fail. After a fall the sink keeps removing the earlier mean, so the follower is starved
until the integrator has climbed back on the reference's hundredth. In the 100 kHz range, after a
fall from the largest mean to the row mean, bp carries no signal and lp carries the earlier mean for
milliseconds, at tt and at ss_cold. The fall has not been run in the 10 kHz range. The range pin
switches the control device's source resistor while the integrator holds its voltage, so after a
step up of the range the sink takes more than the light and starves the follower in the same way. bp
then needs milliseconds to regain its amplitude, and on a mean well above the row mean it carries no
signal for milliseconds, where the range step settles in 23.5 us with acl low. No bench of the
project holds a fall of the light or a range step with acl high, and both stand in the pending list.

In the 10 kHz range the follower's own DC error adds about 1 nA to what the loop carries at the
row mean with acl low. With acl high the canceller removes that excess too, so f0 at the row mean
reads about 1% higher than with acl low (10.01 kHz against 9.90 kHz at tt).

.. image:: f0_mean.png
   :alt: band-pass f0 against the mean photocurrent with the canceller off and on

Band-pass f0 against the mean photocurrent with acl low and high (bench f0_mean at tt, extracted
core, tools/plot_f0_mean.py). With acl low f0 leaves the biquad's response beyond the input range.

.. image:: light_step.png
   :alt: band-pass output and sink current after a light step

The band-pass output and the sink current after the mean steps from 30 nA to 2 uA under a 30 nA,
100 kHz tone, 100 kHz range (bench acl_step at tt, tools/plot_light_step.py).

Photodiode capacitance
----------------------

The characteristics are taken with a 2 pF photodiode, and the band-pass noise row is met with
it. The follower's input voltage noise drives a current through the photodiode's capacitance that
grows with frequency, so the band-pass noise between f0 and 1 MHz rises with the capacitance. With
a 10 pF photodiode it is above the specification's 1 nA.

The follower's local loop is stable with photodiodes of 1 pF to 10 pF and keeps 57.5° or more of
phase margin over that range in both ranges at every corner (bench cf_loop, row cf_loop_pm). With
10 pF the band-pass settles after the range step in 31.9 us at tt and 36.4 us at ss_cold against
50 us (bench settle_10p). A larger photodiode slows the follower further, and a 10 pF photodiode
moves the all-pass phase at f0 by 5.3° to 5.6° against 2 pF (bench ac_hi_10p, characteristics
above).

.. list-table:: Follower loop, bench cf_loop, extracted core
   :header-rows: 1

   * - Corner, range
     - Margin, 1 pF
     - Margin, 10 pF
   * - tt, 100 kHz
     - 61.5°
     - 57.5°
   * - tt, 10 kHz
     - 61.9°
     - 60.1°
   * - ss_cold, 100 kHz
     - 62.0°
     - 60.0°
   * - ss_cold, 10 kHz
     - 64.7°
     - 58.9°
   * - ff_hot, 100 kHz
     - 61.4°
     - 58.0°
   * - ff_hot, 10 kHz
     - 60.3°
     - 64.2°

Output DC at zero input
-----------------------

With no photocurrent, each output carries a DC current set by the offsets of the OTA pairs and
the mismatch of the output units. The nominal circuit is within 0.43 nA in the 100 kHz range and
0.036 nA in the 10 kHz range at tt (rows dc_*, bench out_dc). Over mismatch the spread is much
larger, because lp, bp, hp and ap see the input offset of each output pair against its loop pair
multiplied by the pair's gm. Bench out_dc with 30 samples at tt, extracted core, in nA:

.. list-table::
   :header-rows: 1

   * - Output
     - 100 kHz, standard deviation
     - 100 kHz, min to max
     - 10 kHz, standard deviation
     - 10 kHz, min to max
   * - lp
     - 17.4
     - −30.4 to 35.9
     - 1.98
     - −3.61 to 4.47
   * - bp
     - 8.53
     - −19.4 to 17.8
     - 0.99
     - −2.45 to 2.02
   * - hp
     - 12.0
     - −22.1 to 21.9
     - 1.36
     - −2.41 to 2.28
   * - br
     - 10.2
     - −20.3 to 20.4
     - 1.14
     - −2.34 to 2.29
   * - ap
     - 17.2
     - −27.3 to 36.8
     - 1.92
     - −3.02 to 4.27

This spread is of the order of the full scale of each range. The next stage must therefore block
DC or cancel it, for example by a high-pass of its own or by measuring the outputs at zero light.
No row of the specification holds it, and the project's output DC rows hold the nominal circuit
only. The pending list carries it as an open finding.

Recovery from overload
----------------------

A 300 nA overload, ten times the 100 kHz range's tone and a hundred times the 10 kHz range's full
scale, is held for 290 us with the photodiode shunt to ground. The pin stays at least 619 mV below
vdd. After the overload ends, lp returns within 2% of an in-range step in 1.17 to 1.25 times the
settling time of that step alone (bench overload, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 kHz range, recovery
     - 10 kHz range, recovery
   * - tt
     - 16.4 us (1.22 times the step's settling)
     - 163 us (1.22)
   * - ss_cold
     - 18.3 us (1.25)
     - 181 us (1.24)
   * - ff_hot
     - 14.0 us (1.17)
     - 145 us (1.19)

Range step
----------

.. image:: range_step.png
   :alt: band-pass output around the range step from 10 kHz to 100 kHz

The band-pass output around the step of the range pin from 10 kHz to 100 kHz with a 30 nA, 100 kHz
tone on a 30 nA mean, with its amplitude over one period and the 2% band (bench settle at tt, acl
low, extracted core, tools/plot_step.py). Before the step the tone overloads the 10 kHz range and bp
stays near zero. It settles 23.5 us after the step. The largest band-pass current within 10 us is
23.6 nA after the step up and 38.2 nA after the step down (bench step, tt).

Supply current
--------------

The reference is fed from the bench and is not included. Bench idd_blocks at tt, with the rows'
mean at the input and acl low, extracted core (run of 2026-12-25 with the canceller in place):

.. list-table::
   :header-rows: 1

   * - Block
     - 100 kHz range
     - 10 kHz range
   * - bias tree (dido_bias)
     - 0.747 uA
     - 0.369 uA
   * - current follower (dido_docf)
     - 1.91 uA
     - 0.192 uA
   * - core (dido_core)
     - 3.11 uA
     - 0.308 uA
   * - canceller (dido_acl), acl low
     - 0.67 nA
     - 0.73 nA
   * - whole
     - 5.77 uA
     - 0.870 uA

Layout
------

.. image:: core_layout.png
   :alt: layout of dido_core

The core is 171 um by 175 um, with both OTAs in nine rows of matched devices and the two MIM
capacitors above them (tools/plot_layout.py from ``make gds``). The layout page describes it.

Model
-----

The real-number model (model page) agrees with the extracted transistors on band-pass f0 within
0.38% at every corner. It gives the records that are too long for the transistors, each made by a
make target at tt and kept in doc/records with the run that made it:

* Band-pass distortion (``make model-thd``). With the tone on a mean equal to its peak, THD
  reaches 1% at a 36.2 nA peak and 3% at 68.9 nA in the 100 kHz range, and 1% at 3.22 nA and
  3% at 6.54 nA in the 10 kHz range. At the thd row's own point the model gives 0.70% against
  the transistors' 0.80%. Both 3% points lie beyond the input range, where the follower's clamp
  of the transistors, which the model does not hold, sets the limit.
* f0 and Q against gm1 and gm2 (``make model-gm``). Q follows 1/gm1 at a fixed f0. With gm1 raised
  by 44% the model's Q is 0.686 against the core bench's 0.697, and f0 moves by 0.16% against
  0.45%.
* The five responses from f0/100 to 100 f0 (``make model-responses``). Up to 20 f0 the model's
  phase errors against D(s) lie within about 5° of the transistors'. The largest band-pass error
  beyond 2 f0 is −20.7° (model) and −23.2° (transistors) in the 100 kHz range. Towards 100 f0 the
  transistors lag further than the model, whose poles are fitted up to 10 f0 only.
* f0 against the mean (``make model-f0-mean``). The model follows the transistors within 0.4% up
  to 60 nA and 5 nA, and gives slopes of −0.085 %/nA and −1.11 %/nA at the row means against the
  transistors' −0.079 %/nA and −1.08 %/nA.

.. image:: records/phase_error.png
   :alt: phase error of each output against D(s) over frequency, model, both ranges

The phase error of each output against D(s) through the model at tt, both ranges
(tools/plot_phase_error.py, from the model bench's run in ``make plots``).
