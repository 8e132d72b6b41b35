Design failures
===============

Each failure met while designing the receiver, with its cause and its fix. Figures are from the schematic.

Trim array netlisted without its units
--------------------------------------

The first full runs gave 82 dBOhm at code 8 on the tester and 1.5 kOhm of feedback at every code. xschem, started from the project's root, did not find the trim unit's symbol, wrote ``IS MISSING`` comments in place of the 15 units, and exited with no error that the build checked. The array was the fixed resistor alone. The netlist target now runs xschem from the schematic folder and fails on any ``IS MISSING`` line.

Gain 3.6 dB high at code 8
--------------------------

With the first splitter and gain-cell loads the receiver gave 81.6 dBOhm at code 8 at tt, and the trim procedure stopped on a correction beyond its table. The bias core's tail unit carries 109 uA at tt rather than the 100 uA the loads were sized for, and the stages' gains were above their budget. The splitter loads went from 4.8 to 4.0 squares and the gain-cell loads from 3.8 to 3.3 squares, which gives 78.4 dBOhm at code 8 at tt (``make levels``).

Trim table at ss_cold off by more than half a step
--------------------------------------------------

With unit switches of NMOS w = 4 um and PMOS w = 12 um, the trim table at ss_cold differed from the tt table by 0.208 dB at code 15, against half a step of 0.153 dB. The switch was 9% of its unit at ss_cold and 4% at tt, and the fixed RF has no switch to follow it. The switches went to NMOS w = 6 um and PMOS w = 20 um (5.1% and 2.2%), which brings the difference to 0.127 dB.

Residual offset over the limit
------------------------------

The first offset run gave 44.6 mV at 3 sigma over 30 samples at tt, with three samples at 30 to 53 mV and the rest within 8 mV. The correction pair mirrors the error amplifier's load, and one side's current can only fall to zero. At 23 uA a device, the loop could remove only about 27 mV of positive output offset, and those three samples needed more. The correction devices became a 1:1 mirror of the load (w = 100 um, l = 0.7 um), 50 uA each, and the residual offset is 18.9 mV at 3 sigma (offset bench).

Error amplifier gain below its target
-------------------------------------

The error amplifier reaches 24 dB of DC gain rather than the 26 dB that the Receiver architecture asks for (section Blocks), because its input sits near 1.0 V while its load nodes sit one PMOS gate voltage below the supply, which leaves the input pair little drain voltage. The loop's DC gain is 7.2 at tt (offset_loop bench), inside its window of 5 to 15, so the cell was kept.

Planted fault no longer applying
--------------------------------

After size notes were added to the trim array's schematic, the planted fault that reverses its bit order no longer applied, and the faults check failed in CI. The patch carried the old lines as context. It was made again against the current schematic, and a test now dry-runs every planted fault against the tree, so that an edit that breaks one fails the tests before sign-off.
