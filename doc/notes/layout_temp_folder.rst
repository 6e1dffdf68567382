Drawings at the same time
=========================

The landing of the drawn core failed in CI although every fault had been caught in a local run.
The sign-off builds the fault copies side by side, and two of them redraw the core. The kit's
PCell library writes each preprocessed PCell module to a fixed name in the system's temp folder
(for example ``bondpad_code_pre.py``), imports it and deletes it. When two drawings start
together, one deletes the file that the other is about to delete, and that drawing stops with
``FileNotFoundError`` before a shape is placed. In CI this was the build of the OTA1 half-copy
fault, so the fault was counted as a failed build instead of a catch.

Two drawings started together in two copies of the project failed 2 times in 4 before the fix.
The layout script now gives the library a temp folder of its own for each run and removes it on
exit. Six further pairs of simultaneous drawings then passed.
