Real-number model
=================

model/dido_biquad.sv is a real-number SystemVerilog model of the whole IP, run in Verilator. It
solves the node equations of n1 and n2 with the transistors' own transconductances,
conductances and capacitances, and forms the five outputs as the circuit forms them: the
follower's copies of the pin current plus the output units of both OTAs. Both ranges are held in
the model, and the range input selects one without resetting the state. Every parameter comes
from the transistor block bench of the same corner, so the model follows corners and faults of
the circuit.

Equations
---------

With v1 and v2 the voltages of n1 and n2 against vcm, y the follower's copy of the pin current
and b1, b2 the inner nodes of the RC branches:

.. code-block:: text

   y''               = wn² (iin - y) - (wn / fq) y'
   c11 v1' + c12 v2' = fa y + off_n1 - U(gm1, i1, v1) - U(gm2b, i2b, v2) - g1 v1 - (cb1 / tb1)(v1 - b1)
   c21 v1' + c22 v2' = U(gm2a, i2a, v1) + off_n2 - g2 v2 - (cb2 / tb2)(v2 - b2)
   b1' = (v1 - b1) / tb1,   b2' = (v2 - b2) / tb2
   U(gm, i, v)       = i tanh(gm v / i)

U is a differential pair's unit in weak inversion with its full-scale current i and its
transconductance gm at balance. Each output unit is a U of v1 or v2 followed by one pole, and
each pin's current into its 10 kOhm next stage is its short-circuit current divided by
(1 + go R):

.. list-table::
   :header-rows: 1

   * - Pin
     - Short-circuit current
   * - lp
     - U_lp(v2) + off_lp
   * - bp
     - U_bp(v1) + off_bp
   * - br
     - za_br y + U_br(v1) + off_br
   * - hp
     - za_hp y + U_hp1(v1) + U_hp2(v2) + off_hp
   * - ap
     - za_ap y + U_ap(v1) + off_ap

The integration is classical Runge-Kutta at a fixed step of 1/2000 of each range's own f0,
sqrt(gm2a gm2b / (c11 c22 - c12 c21)) / 2π, with the input interpolated linearly across the
step. The fastest pole in either range, an output unit at 33 to 47 f0, then lies below a
fortieth of the sampling rate, and a tone at 100 f0 still has 20 steps a period. The model has
no continuous-time construct. It advances one step on each rising edge of its clock and gives its
step on the output step_s.

Parameters
----------

The block bench benches/model_blocks.sp holds n1 and n2 at vcm with ideal sources and each pin at
vdd/2, with the bias tree, the follower with its 2 pF photodiode, and the core as they stand in
the top level. It drives the pin current, n1, n2 and the pins in turn at f0/10, f0 and 10 f0,
holds n1 and n2 in turn 0.3 V either side of vcm, and prints every current. tools/model.py turns
what it prints into the parameter file.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
   * - fa, za_br, za_hp, za_ap
     - the follower's copies into n1 and the pins at f0/10
   * - fn, fq
     - the pole pair that gives the copy into n1 its response at 10 f0
   * - gm1 + g1, c11, cb1, tb1
     - n1's admittance at the three frequencies, fitted by a conductance, a capacitance and one
       series RC branch
   * - g2, c22, cb2, tb2
     - n2's admittance, fitted the same way
   * - gm2a, c21 and gm2b, c12
     - the integrating unit (n1 into n2) and OTA2's loop unit (n2 into n1) at f0, with what is
       not conductance there taken as coupling capacitance
   * - g1
     - n1's conductance at f0/10 with the pairs on n1 steered off
   * - i1, i2a, i2b and each output unit's full scale
     - half the change of the node's or pin's current between the steered points
   * - each output unit's gain and pole
     - its response at f0/10 and its phase at 10 f0
   * - go of each pin
     - the pin's own conductance at f0/10
   * - off of each node and pin
     - its current at balance, less the follower's copy of the mean

The lead capacitors end on the loop units' diode nodes, so the conductance of n2 rises steeply
through the band, and a node frozen at its admittance at f0 put the model's f0 about 1% high.
The note on the model's f0 above the transistors gives the runs. The mean photocurrent and the
photodiode shunt's share of it reach n1 through the offsets, so the model loses gm2b in OTA2's
loop unit as the circuit does.

Agreement with the transistors
------------------------------

The bench model of signoff/biquad.toml runs the block bench, builds and runs the model, runs the
whole circuit's AC decks of ac_hi and ac_lo at the same corner, and prints f0_err_pct, the worst
of both ranges. The row model_f0 holds it to 3% at every corner, and the project's rows
model_own_f0_100k and model_own_f0_10k hold the model's own f0 to the specification's window, so
that a fault of the core that moves f0 fails there too (fault ota1_half_copy_model).

Figures from `signoff sim signoff/biquad.toml model --corner C` on 2026-12-25, with the extracted
core:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, 100 kHz range, model and circuit
     - f0, 10 kHz range, model and circuit
     - f0_err_pct
     - Q, model and circuit, 100 kHz and 10 kHz ranges
   * - tt
     - 98.28 and 98.49 kHz
     - 9.890 and 9.900 kHz
     - 0.21%
     - 0.992 and 1.011, 0.979 and 1.015
   * - ss_cold
     - 88.04 and 88.22 kHz
     - 8.892 and 8.899 kHz
     - 0.21%
     - 0.972 and 0.987, 0.964 and 0.993
   * - ff_hot
     - 112.70 and 112.85 kHz
     - 10.863 and 10.905 kHz
     - 0.38%
     - 1.022 and 1.047, 1.000 and 1.045

The same figures came from the CI run's ``signoff run signoff/biquad.toml``. Q is not a row of
the model. The model reads it 1.5% to 4.3% below the circuit, which the records through the
model should be read with.

Running
-------

``make model CORNER=tt`` runs the bench model at one corner. tools/model.py builds the model with
its testbench model/tb_dido_biquad.sv under the run's folder, writes model_params.txt there, and
runs a plan of tones, each given by its range, mean, peak, frequency over the model's f0 and the
number of periods measured. The testbench settles each tone for 30 periods of f0 and prints the
mean, the fundamental's phasor and the harmonics 2 to 10 of the pin current and of each output.
A parameter file that is missing, lacks a parameter, or holds a line that is not a name and a
number stops the model with an error, and so does a set of parameters that gives no biquad.
tests/test_model.py checks a biquad of known gm and C in both ranges, the five outputs against
D(s), a unit off balance, the distortion of a large tone, the fits and the parameter file's
faults.
