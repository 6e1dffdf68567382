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
areas and estimated wire loads, run on 2026-12-25 with `signoff sim signoff/biquad.toml BENCH
--corner CORNER` for the bench named in the row. Rows with 30 samples give the worst sample. The
same rows are judged by `signoff run` in CI.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| f0, 100 kHz range (nominal) | | 97.27 kHz | 87.10 kHz | 111.88 kHz | ac_hi |
| f0_100k, worst of 30 | 80 to 120 kHz | 94.04 | 83.92 | 114.68 | ac_hi |
| f0_10k, worst of 30 | 8 to 12 kHz | 9.33 | 8.38 | 11.40 | ac_lo |
| q_100k, worst of 30 | 0.85 to 1.15 | 0.928 | 0.905 | 1.091 | ac_hi |
| q_10k, worst of 30 | 0.85 to 1.15 | 0.915 | 0.892 | 1.103 | ac_lo |
| lp_gain_1k | ±0.5 dB | −0.07 dB | −0.17 dB | −0.05 dB | ac_hi |
| thd_30na | 3% or less | 0.98% | 1.05% | 0.98% | thd |
| noise_bp, 1 kHz to 1 MHz | 1 nA rms or less | 0.78 nA | | | noise |
| idd_100k | 6 uA or less | 5.38 uA | | | idd |
| idd_10k (stretch) | 1.5 uA or less | 0.93 uA | | | idd |
| settle_range | 50 us or less | 33.6 us | 41.8 us | | settle |
| ap_phase_f0 (stretch) | −190° to −170° | −187.9° | −187.1° | −189.2° | ac_hi |
| tf_gain | 1.5 dB or less | 0.58 dB | 0.59 dB | 0.88 dB | five |
| tf_phase | 20° or less | 11.7° | 10.9° | 14.0° | five |
| tone_five | 1.5 dB or less | 0.51 dB | | | tone |
| loop_pm_100k, loop_pm_10k | 45° or more | 53.4°, 53.4° | 54.2°, 54.2° | 51.9°, 52.5° | loop |
| cf_loop_pm, worst of 1 pF and 10 pF, both ranges | 45° or more | 54.1° | 52.8° | 56.5° | cf_loop |
| model_f0 | 3% or less | not built | | | model |

Not yet built: the drawn and extracted core (the f0 and Q rows must then hold on the extracted
layout), the real-number model, the three planted faults and the runs at the crossings. They
stand in signoff/pending with every row that is not met.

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

`make bench BENCH=ac_lo CORNER=ss_cold` runs one bench at one corner. Runs are written under
build/. CI runs .ci/run, which installs the packages and calls `make test`.

## Contents

| Path | Contents |
|---|---|
| cells/ | hand-written SPICE, one block a file: dido_ota1, dido_ota2, dido_core, dido_docf, dido_bias and the top level dido_biquad |
| benches/ | ngspice decks of the rows (ac_hi, ac_lo, thd, noise, idd, settle, five, tone, loop, cf_loop), block benches (ota, core, docf, bias) and the shared fixture |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tools/ | measure.py (figures that ngspice alone cannot give) and plot_five.py |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, block figures and notes on each design failure |
