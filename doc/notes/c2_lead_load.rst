Lead capacitors load the integrator node n2
===========================================

Each loop unit cancels the lag of its PMOS diode with a small MIM lead capacitor. Two of them
(0.71 pF from OTA1's integrating unit and 0.35 pF from OTA2's loop unit) end on n2, and with
5 pF on both integrator nodes Q was raised by the unequal node capacitance.

C2 is therefore 3.86 pF (50.7 um square), so that n2 and n1 carry about the same total
capacitance. C1 keeps 5 pF (57.7 um square).
