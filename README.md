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
