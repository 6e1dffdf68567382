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
        +----------------+  |       |             output pair  -> bp br  |
                            |       |                             hp ap x2|
                            |       | OTA2 on v2: loop pair   -> n1      |
                            |       |             output pair -> lp hp   |
                            |       | C1 on n1, C2 on n2                 |
                 zbr zhp zap|       +---+------+------+------+------+----+
                            |           lp     bp     br     hp     ap
                            +---------------------->  br     hp     ap
```

## Results

Every figure below is from the schematic (no block is drawn yet), with the kit's models, junction
areas and estimated wire loads, from the sign-off run `signoff run signoff/biquad.toml` of
2026-12-25, which CI repeats. Rows with 30 samples give the worst sample. The first table holds
the specification's rows, the second the project's own rows on the repairs of the design review
(L1 to L9).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0, 100 kHz range (nominal) | | 96.95 kHz | 86.72 kHz | 111.3 kHz | five, f0_mean |
| f0_100k, worst of 30 | 80 to 120 kHz | 92.08 | 81.99 | 114.5 | ac_hi |
| f0_10k, worst of 30 | 8 to 12 kHz | 9.09 | 8.11 | 11.06 | ac_lo |
| q_100k, worst of 30 | 0.85 to 1.15 | 0.957 | 0.932 | 1.095 | ac_hi |
| q_10k, worst of 30 | 0.85 to 1.15 | 0.948 | 0.926 | 1.102 | ac_lo |
| lp_gain_1k | ±0.5 dB | 0.01 dB | −0.09 dB | 0.07 dB | ac_hi |
| thd_30na | 3% or less | 0.77% | 0.91% | 0.63% | thd |
| noise_bp, 1 kHz to 1 MHz | 1 nA rms or less | 0.77 nA | | | noise |
| idd_100k | 6 uA or less | 5.77 uA | | | idd |
| idd_10k (stretch) | 1.5 uA or less | 0.87 uA | | | idd |
| settle_range | 50 us or less | 23.5 us | 23.5 us | | settle |
| ap_phase_f0 (stretch) | −190° to −170° | −188.7° | −188.1° | −189.8° | ac_hi |
| tf_gain | 1.5 dB or less | 0.82 dB | 0.56 dB | 1.17 dB | five |
| tf_phase | 20° or less | 12.8° | 11.7° | 14.6° | five |
| tone_five | 1.5 dB or less | 0.75 dB | | | tone |
| loop_pm_100k, loop_pm_10k | 45° or more | 52.8°, 53.2° | 53.8°, 54.0° | 51.5°, 52.2° | loop |
| cf_loop_pm, worst of 1 pF and 10 pF, both ranges | 45° or more | 57.5° | 58.9° | 58.0° | cf_loop |
| model_f0 | 3% or less | not built | | | model |

| Project row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| settle_range_10p, 10 pF photodiode (L1) | 50 us or less | 31.7 us | 36.5 us | | settle_10p |
| input_range_100k, input_range_10k (L2) | 60 nA, 6 nA or more | 101.5, 9.66 nA | 88.2, 8.13 nA | 123.5, 8.21 nA | input_range |
| largest output DC at zero input, 100 kHz range (L3) | ±1.5 nA | 0.41 nA | −0.70 nA | 0.38 nA | out_dc |
| largest output DC at zero input, 10 kHz range (L3) | ±0.15 nA | −0.075 nA | −0.090 nA | −0.056 nA | out_dc |
| cascode_margin_100k, cascode_margin_10k (L3) | 0 mV or more | 149, 239 mV | 28, 103 mV | 132, 212 mV | out_dc |
| follower_dc_100k, follower_dc_10k (L3) | ±0.75 nA, ±0.075 nA | 0.20, 0.006 nA | −0.021, −0.015 nA | 0.57, 0.028 nA | out_dc |
| overload_pin_100k, overload_pin_10k, vdd less pin (L4) | 0 mV or more | 794, 840 mV | 619, 656 mV | 972, 1040 mV | overload |
| overload_recovery_100k, overload_recovery_10k (L4) | 1.5 or less | 1.22, 1.23 | 1.24, 1.24 | 1.17, 1.18 | overload |
| step_peak_up, step_peak_down (L8) | 60 nA or less | 24.1, 37.3 nA | | | step |
| tf_gain_mismatch, worst of 30 (L9) | 1.5 dB or less | 2.67 dB, not met | | | five |

f0 against the mean photocurrent (L5) is printed by bench f0_mean, which `make f0-mean` runs
outside CI: −0.078 %/nA at a 30 nA mean in the 100 kHz range and −1.06 %/nA at a 3 nA mean in the
10 kHz range at tt (note on f0 against the mean photocurrent). `make crossings` runs each block's
shortest bench and the whole circuit's five and output DC benches at the crossings of the
specification's ranges, outside CI, and writes doc/crossings.rst. There every row is met except
dc_ap_10k at ff with 1.08 V and 70 °C (−0.159 nA against ±0.15 nA), which stands in
signoff/pending. Two planted faults (an OTA1
integrating copy at half width, the follower without its lead) are caught by the sign-off run.

Not yet built: the drawn and extracted core (the f0 and Q rows must then hold on the extracted
layout), the real-number model and the planted fault of the drawn core. They stand in
signoff/pending with every row that is not met, tf_gain_mismatch among them.

![Five responses at the typical corner](doc/five_responses.png)

The plot is made by tools/plot_five.py from the run `signoff sim signoff/biquad.toml five
--corner tt` (schematic).

## Ports and outputs

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| iin | input | photodiode current, positive into the pin, held near 0.35 V |
| rng | input | range select at CMOS levels, high selects 100 kHz |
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
row asks for it, compares signoff/biquad.limits.toml with the lock, and judges each figure. Only
SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending, which the test command prints.

## Running

Two commands do all the set-up on a fresh machine and run the work:

    make main     # the five responses of the whole circuit at the typical corner
    make test     # the tests of tools/, then signoff run, then the pending list

Three targets run outside CI:

    make plots      # remakes every committed plot, with its own requirements
    make f0-mean    # f0 against the mean photocurrent at tt, ss_cold and ff_hot
    make crossings  # the block benches at the crossings, written to doc/crossings.rst

`make bench BENCH=ac_lo CORNER=ss_cold` runs one bench at one corner. Runs are written under
build/. CI runs .ci/run, which installs the packages and calls `make test`.

## Contents

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file: dido_ota1, dido_ota2, dido_core, dido_docf, dido_bias and the top level dido_biquad |
| benches/ | ngspice decks of the rows (ac_hi, ac_lo, thd, noise, idd, settle, five, tone, loop, cf_loop), of the project rows (settle_10p, input_range, overload, out_dc, step, f0_mean), block benches (ota, core, docf, bias) and the shared fixture |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tools/ | measure.py (figures that ngspice alone cannot give), plot_five.py and crossings.py with its corners |
| tests/ | tests of the measurements and of crossings.py, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, block figures and notes on each design failure |
