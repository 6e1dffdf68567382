Noise analysis aborted under a narrow save list
===============================================

The first noise bench saved only the band-pass sense and the operating-point nodes, as is usual
for a short run. ngspice then stopped the .noise analysis with "no data saved for Noise
analysis" and a convergence message, and the bench printed no figure, which signoff counted as a
failed run.

The noise bench now keeps ngspice's default save list. It printed 0.788 nA rms at the typical
corner (`signoff sim signoff/biquad.toml noise --corner tt`, schematic) against the 1 nA limit.
