# DIDO-BIQUAD

DIDO-BIQUAD is a current-mode universal biquad for the readout channel of a photodiode sensor
chip, built as hard IP in IHP SG13G2 with the kit's low-voltage devices and MIM capacitors. One
photodiode current gives low-pass, band-pass, high-pass, band-reject and all-pass current outputs
at once. The range pin sets the band-pass centre frequency f0 to 100 kHz (high) or 10 kHz (low)
at a Q of 1, untrimmed, from a supply of a few microamps.

The circuit is the single-input multiple-output current-mode biquad of M. Gupta, "New Single
Input Multiple Output Type Current Mode Biquad Filter Using OTAs" (Circuits and Systems, 2016).
A regulated common-gate current follower drives a two-integrator loop of two multiple-output
OTAs and two grounded MIM capacitors, and its second output group is summed with OTA output
copies at the pins. With v1 and v2 the integrator voltages against vcm,

    s C1 v1 = iin - gm1 v1 - gm2 v2
    s C2 v2 = gm2 v1
    D(s) = s² C1 C2 + s C2 gm1 + gm2²

so f0 = gm2 / (2π sqrt(C1 C2)) is set by gm2 alone and the bandwidth gm1/C1 by gm1 alone.

```
               iref        rng
                |           |
          +-----v-----------v----+  nb1 nb2 nbc pc nc (range-scaled), vcm
          |      dido_bias       |-----------------------------------+
          +----------+-----------+  fb (follower bias)               |
                     |                                               |
  iin   +------------v---+  zl      +--------------------------------v---+
 ------>|   dido_docf    |--------->| n1          dido_core              |
 photo- |  regulated CG  |          | OTA1 on v1: damping pair -> n1     |
 diode  |  input         |--+       |             integrating  -> n2     |
   |    +----------------+  |       |             output pair  -> bp br  |
   |      zacl zhalf zovl   |       |                             hp ap x2|
   |         |              |       | OTA2 on v2: loop pair   -> n1      |
   |    +----v-----------+  |       |             output pair -> lp hp   |
   +----|   dido_acl     |  |       | C1 on n1, C2 on n2                 |
  sink  | servo to the   |  |       +---+------+------+------+------+----+
  acl ->| pedestal (nb2) |  |           lp     bp     br     hp     ap
        +-------+--------+  +---------------------->  br     hp     ap
                +------------------------------> lp          br          ap
                  restoring copies of the sink
```
## Results

The core (both OTAs, C1, C2 and the lead capacitors) is drawn, extracted and simulated in every
row. Every figure below is from the sign-off run `signoff run signoff/biquad.toml` of 2026-12-25
with the canceller in place and acl low, which CI repeats, with the extracted core and the
follower, bias tree and canceller as schematics, using the kit's models and junction areas. The
benches of the specification's rows have a 2 pF photodiode and carry a mean of 30 nA in the
100 kHz range and 3 nA in the 10 kHz range, and the rows are met at those conditions. Beyond them
rows are missed. With a 10 pF photodiode the band-pass noise is above 1 nA, and with acl low and
a mean well above the rows' mean, f0, Q and the full-scale THD leave their limits at ss_cold, so
a larger mean needs acl high (datasheet, operating conditions and input range). Rows
with 30 samples give the range over the samples, and each added device draws the samples anew.
The schematic column repeats the f0, Q and loop rows with the core's schematic, which carries no
wire loads once drawn (`signoff sim signoff/biquad.toml BENCH --schematic`, benches ac_hi, ac_lo,
loop and five). It was run on the same day before the canceller was added and was not run again.
The first table holds the specification's rows, the second the project's own rows on the repairs
of the design review (L1 to L9), the third the canceller's rows, with acl high.

| Row | Limit | tt | ss_cold | ff_hot | Schematic tt, ss_cold, ff_hot | Bench |
|---|---|---|---|---|---|---|
| f0, 100 kHz range (nominal) | | 98.45 kHz | 88.20 kHz | 112.8 kHz | 100.6, 89.95, 115.6 | five |
| f0, 10 kHz range (nominal) | | 9.900 kHz | 8.899 kHz | 10.90 kHz | 10.10, 9.059, 11.15 | five |
| f0_100k, 30 samples | 80 to 120 kHz | 95.1 to 101.4 | 84.9 to 91.3 | 109.5 to 115.5 | 95.5 to 104.0, 85.0 to 93.3, 110.6 to 118.9 | ac_hi |
| f0_10k, 30 samples | 8 to 12 kHz | 9.38 to 10.29 | 8.40 to 9.30 | 10.40 to 11.29 | 9.41 to 10.47, 8.40 to 9.42, 10.49 to 11.47 | ac_lo |
| q_100k, 30 samples | 0.85 to 1.15 | 0.949 to 1.087 | 0.924 to 1.066 | 0.987 to 1.116 | 0.948 to 1.051, 0.923 to 1.029, 0.984 to 1.083 | ac_hi |
| q_10k, 30 samples | 0.85 to 1.15 | 0.934 to 1.085 | 0.908 to 1.067 | 0.971 to 1.108 | 0.937 to 1.059, 0.916 to 1.040, 0.967 to 1.085 | ac_lo |
| lp_gain_1k | ±0.5 dB | 0.01 dB | −0.09 dB | 0.08 dB | | ac_hi |
| thd_30na | 3% or less | 0.80% | 0.92% | 0.65% | | thd |
| noise_bp, 1 kHz to 1 MHz, 2 pF photodiode | 1 nA rms or less | 0.77 nA | | | | noise |
| idd_100k | 6 uA or less | 5.77 uA | | | | idd |
| idd_10k (stretch) | 1.5 uA or less | 0.87 uA | | | | idd |
| settle_range | 50 us or less | 23.5 us | 23.5 us | | | settle |
| ap_phase_f0 (stretch) | −190° to −170° | −190.1°, missed | −189.3° | −191.3°, missed | −189.0°, −188.3°, −190.1° | ac_hi |
| tf_gain | 1.5 dB or less | 0.96 dB | 0.69 dB | 1.26 dB | 0.82, 0.55, 1.11 | five |
| tf_phase | 20° or less | 14.7° | 13.4° | 16.7° | 13.2, 12.0, 15.1 | five |
| tone_five | 1.5 dB or less | 0.88 dB | | | | tone |
| loop_pm_100k, loop_pm_10k | 45° or more | 53.1°, 53.4° | 54.0°, 54.2° | 51.8°, 52.6° | 53.2 and 53.6, 54.1 and 54.4, 51.9 and 52.7 | loop |
| cf_loop_pm, worst of 1 pF and 10 pF, both ranges | 45° or more | 56.6° | 58.5° | 57.1° | | cf_loop |
| core_f0_100k, the core alone (dido_core configuration) | 80 to 120 kHz | met at all three corners | | | | core |
| model_f0, worst of both ranges | 3% or less | 0.19% | 0.18% | 0.37% | | model |

| Project row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle_range_10p, 10 pF photodiode (L1) | 50 us or less | 31.7 us | 36.7 us | | settle_10p |
| input_range_100k, input_range_10k, lp's DC linearity only (L2) | 60 nA, 6 nA or more | 101.5, 9.65 nA | 88.2, 8.12 nA | 123.2, 8.19 nA | input_range |
| largest output DC at zero input, 100 kHz range (L3) | ±1.5 nA | 0.43 nA | 0.54 nA | 0.45 nA | out_dc |
| largest output DC at zero input, 10 kHz range (L3) | ±0.15 nA | 0.035 nA | −0.043 nA | 0.076 nA | out_dc |
| cascode_margin_100k, cascode_margin_10k (L3) | 0 mV or more | 125, 211 mV | 20, 87 mV | 104, 195 mV | out_dc |
| follower_dc_100k, follower_dc_10k (L3) | ±0.75 nA, ±0.075 nA | 0.20, 0.004 nA | −0.020, −0.014 nA | 0.51, −0.045 nA | out_dc |
| overload_pin_100k, overload_pin_10k, vdd less pin (L4) | 0 mV or more | 794, 840 mV | 619, 656 mV | 972, 1040 mV | overload |
| overload_recovery_100k, overload_recovery_10k (L4) | 1.5 or less | 1.21, 1.23 | 1.25, 1.25 | 1.16, 1.19 | overload |
| step_peak_up, step_peak_down (L8) | 60 nA or less | 24.5, 38.3 nA | | | step |
| tf_gain_mismatch, 30 samples (L9) | 1.5 dB or less | 0.72 to 3.71 dB, 11 above 1.5 dB, not met, accepted as out of reach | | | five |

| Canceller row, acl high | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| acl_f0_100k, acl_f0_10k, f0 at ten times and at the largest mean against the row mean | ±2% | −0.14%, −0.18% | −0.09%, −0.10% | −0.67%, −0.93% | acl_ac |
| acl_q_100k, acl_q_10k, the same for Q | ±0.05 | +0.0006, +0.0008 | +0.0004, +0.0006 | +0.0017, +0.0018 | acl_ac |
| acl_lp_1k, lp at f0/100 on 2 uA | ±0.5 dB | 0.10 dB | −0.03 dB | 0.25 dB | acl_ac |
| acl_pin, input pin against the row mean | ±10 mV | 0.02 mV | 0.01 mV | 0.16 mV | acl_ac |
| acl_thd, full-scale tone at f0 on the largest mean, worse range | 3% or less | 0.79% | 0.84% | 1.12% | acl_thd |
| acl_loop_fu_100k, acl_loop_fu_10k, servo unity gain | f0/50 or less | 937, 92 Hz | 612, 64 Hz | 1393, 135 Hz | acl_loop |
| acl_loop_pm, worst of both ranges and both means | 60° or more | 89.7° | 89.8° | 89.6° | acl_loop |
| acl_step_100k, acl_step_10k, light step to the largest mean | 2 ms, 20 ms | 0.20, 3.38 ms | 0.24, 2.43 ms | 0.28, 1.02 ms | acl_step |
| acl_idd_100k, acl_idd_10k, own supply at the row mean | 0.15 uA, 0.03 uA | 66.5, 12.7 nA | | | acl_idd |
| acl_idd_off_100k, acl_idd_off_10k, supply with acl low | 1 nA or less | 0.67, 0.73 nA | | | acl_idd |
| acl_noise, band-pass noise at 300 nA (2 uA printed) | 1 nA or less | 0.80 nA (0.90 nA) | | | acl_noise |
| acl_start, bp after a supply ramp on the largest mean | ±2% | +0.03% | +0.09% | | acl_start |

The drawn core passes the kit's DRC and LVS and its own configuration (`signoff run
signoff/dido_core.toml`: SIGNOFF PASS). LU.b and the wide-metal spacing rules are measured on its
GDS by the project's own script (`make kit-rules`, no violation), and five planted faults are
caught by the sign-off run: an OTA1 integrating copy at half width, which fails f0_100k on the
transistors and model_own_f0_100k through the model (the core is drawn again from the patched
schematic), the follower without its lead (fails cf_loop_pm), the core drawn without its
substrate ties (fails LU.b in the own script) and the canceller's integrating capacitor at a tenth
of its area (fails acl_loop_fu_100k). The layout, its matching and its checks are
described in doc/layout.rst.

The real-number model (doc/model.rst) takes its parameters from a block bench of the same corner
and agrees with the extracted transistors on band-pass f0 within 0.4% at every corner. Its own
f0 is held to the specification's window by the project rows model_own_f0_100k and
model_own_f0_10k. The specification asks for no logic block, and the range pin's inverters are
transistors in dido_bias, so the project has no OpenROAD flow and no logic fault.

The ambient-light canceller (dido_acl, pin acl, high = on) holds the mean current that the loop
carries at a pedestal equal to each range's row mean, up to a photocurrent mean of 2 uA (100 kHz
range) and 0.2 uA (10 kHz range). It senses a copy of the follower's output diode, integrates its
difference from the pedestal on a 10 pF MIM capacitor, sinks the mean above the pedestal at the
input pin with a thick-oxide device, and restores it at lp, br and ap with copies of the sink, so
every output keeps its transfer function down to DC. With acl high a step of the range pin from the
10 kHz to the 100 kHz range or a fall of the light leaves bp without its signal for milliseconds
while the servo settles, so the range-step row holds with acl low only. With acl low the canceller
draws 0.7 nA and the circuit is the specified one, and every bench of the specification's rows ties
acl low. The model and its rows hold acl low. The canceller's rows are in the third table above, and
the datasheet describes it (doc/datasheet.rst, ambient-light canceller).

f0 against the mean photocurrent (L5) is printed by bench f0_mean, which `make f0-mean` runs
outside CI, with acl low and high: −0.079 %/nA at a 30 nA mean in the 100 kHz range and −1.08 %/nA
at a 3 nA mean in the 10 kHz range at tt with acl low, and within 0.2% from the row mean to the
largest mean with acl high (0.14% and 0.18%), with the extracted core (note on f0 against the mean
photocurrent, doc/f0_mean.png). The datasheet (doc/datasheet.rst) gives it with the input range,
the photodiode and the mean at which the rows are met, the output DC, the recovery from overload
and each block's supply current. `make crossings` runs each block's shortest bench and the whole
circuit's five and output DC benches at the crossings of the specification's ranges, outside CI,
and writes doc/crossings.rst.

Every part of the specification is built. signoff/pending holds one row that is not met,
tf_gain_mismatch, which is the project's own row and not a locked one. It is accepted as out of
reach within the supply, keeps its limit and its best figure, and carries the records of three
attempts in its out_of_reach list. The pending list also holds three findings that no row holds: the
output DC at zero input spreads over mismatch by about the full scale of each range
(doc/datasheet.rst, output DC at zero input), and with acl high a fall of the light and a step of
the range pin from 10 kHz to 100 kHz leave bp without its signal for milliseconds
(doc/datasheet.rst, ambient-light canceller).

![Five responses at the typical corner](doc/five_responses.png)

The plot is made by tools/plot_five.py from the run `signoff sim signoff/biquad.toml five
--corner tt --samples 0` (extracted core).

## Ports and outputs

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iin | input | photodiode current, positive into the pin, held near 0.35 V |
| rng | input | range select at CMOS levels, high selects 100 kHz |
| acl | input | ambient-light canceller at CMOS levels, high turns it on; low leaves the circuit as specified |
| iref | input | 100 nA PTAT reference at 27 °C, sunk by a diode-connected NMOS |
| lp, bp, hp, br, ap | output | currents into a next stage held near vdd/2, positive when they leave the pin |

| Output | Transfer function |
|---|---|
| lp | gm2² / D |
| bp | −s C2 gm1 / D |
| br | (s² C1 C2 + gm2²) / D |
| hp | s² C1 C2 / D |
| ap | (s² C1 C2 − s C2 gm1 + gm2²) / D |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine. It runs every
bench of signoff/biquad.toml at the corners of the locked limits, with fixed-seed mismatch where a
row asks for it, compares the limits files with the lock, and judges each figure. On
signoff/dido_core.toml it also runs the kit's DRC and LVS on the drawn core and extracts the
netlist that both configurations simulate. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which the test command prints.

## Running

Two commands do all the set-up on a fresh machine and run the work:

    make main     # the five responses of the whole circuit at the typical corner
    make test     # the core's GDS, the tests of tools/, the kit rules on the GDS, signoff run
                  # on both configurations, then the pending list

These targets run outside CI:

    make plots              # remakes every committed plot, with its own requirements
    make f0-mean            # f0 against the mean photocurrent at tt, ss_cold and ff_hot
    make crossings          # the block benches at the crossings, written to doc/crossings.rst
    make records            # the records through the model at tt, written to doc/records/
    make datasheet-figures  # the datasheet's tables of block supply, output DC, overload,
                            # input range and follower loop, written to doc/records/

`make model CORNER=ss_cold` runs the model bench at one corner: the block bench, the model in
Verilator and the whole circuit. `make records` runs its four parts one by one as model-thd,
model-gm, model-responses and model-f0-mean.

`make gds` draws the core into build/gds/dido_core.gds and `make kit-rules` measures LU.b and
the wide-metal spacing on it. The layout script and the own rule script need Python with the
`klayout` module, taken from `$PYTHON_EXE` where it is set (`LAYOUT_PYTHON` overrides it).

`make bench BENCH=ac_lo CORNER=ss_cold` runs one bench at one corner. Runs are written under
build/. CI runs .ci/run, which installs the packages and calls `make test`. On a fresh clone with
an empty HOME it took 23 min 53 s on 2026-12-25 (on 8 cores), most of it the whole circuit's
sign-off rows (12.5 min, of which the canceller's light-step and start-up transients are the
longest) and its five planted faults (9.5 min).

## Contents

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file: dido_ota1, dido_ota2, dido_core, dido_docf, dido_bias, the ambient-light canceller dido_acl and the top level dido_biquad |
| layout/ | dido_core.py, the KLayout script that draws the core from the kit's PCells and its schematic |
| model/ | the real-number model dido_biquad.sv and its testbench, run in Verilator |
| benches/ | ngspice decks of the rows (ac_hi, ac_lo, thd, noise, idd, settle, five, tone, loop, cf_loop), of the project rows (settle_10p, input_range, overload, out_dc, step, f0_mean), of the canceller's rows (acl_ac, acl_loop, acl_thd, acl_step, acl_idd, acl_noise, acl_start), ac_hi_10p for the datasheet's all-pass phase with a 10 pF photodiode, block benches (ota, core, docf, bias, model_blocks for the model), idd_blocks for the supply of each block, and the shared fixture |
| signoff/ | the sign-off configurations of the whole circuit and of the drawn core, the copies of the locked limits and the pending list |
| tools/ | measure.py (figures that ngspice alone cannot give), the command benches out_dc.py, idd_blocks.py and model.py (the model's parameters, build and runs), kit_rules.py (LU.b and wide-metal spacing on a GDS), model_records.py, datasheet_figures.py and crossings.py with its corners, which share records.py, and the plot scripts |
| tests/ | tests of the tools, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review, block figures, the model, the layout, the kit rules script, the crossings, the records in doc/records/ and notes on each design failure |
