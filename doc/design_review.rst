Design review
=============

Two readings of the Receiver architecture against the specification found the cases below by hand calculation. Rows 1 to 10 are the findings of the first, which were fixed in the architecture before design. Rows 11 to 13 are the cases of the second, which held for the architecture and were fixed in the design. Each row gives the case, its severity, how the design answers it and the run that covers it. Figures are from the schematic runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Long channels chosen for headroom put picofarads on the TIA's input and output, and a long-channel splitter adds several picofarads on vtia. At l = 0.13 um the thresholds at ss_cold add up to the supply.
     - blocks bandwidth, eye, function
     - M1 and M3 at l = 0.13 and 0.18 um. M2's gate is coupled through C_p and biased from a replica, so its current comes from the bias cell. The splitter is fed through C_c at vb with a short-channel pair. Every TIA device keeps 0.14 V of overdrive and the splitter tail 0.26 V at ss_cold.
     - ``make levels`` (overdrives and tail voltages at every corner); rows bandwidth and function at ss_cold
   * - 2
     - The drain-gate overlap across RF sets a pole that no loop gain removes, and the first widths gave about 280 MHz.
     - blocks bandwidth
     - The TIA is sized from a capacitance budget. Its feedback capacitance is 100 fF, over the budgeted 60 fF, so RF is 1.0 kOhm at code 8 and RF C_f stays at 102 ps. The design notes give the budget.
     - ac bench (879 to 918 MHz); tia_loop bench over all 16 codes, code 0 included; the extracted feedback capacitance waits for the layout
   * - 3
     - Correction into the splitter's reference node made R_ref and C_ref a second slow pole in the offset loop, 42 degrees of margin.
     - blocks offset-loop phase margin
     - The correction current enters the splitter's loads through a PMOS pair, so the filter is the loop's only slow pole.
     - row offset_loop_phase_margin (90.5 to 92.5 degrees)
   * - 4
     - Filter capacitors start at 0 V and the reference settles slowly, so the receiver needed 25 to 30 us to start.
     - blocks start-up
     - A start-up window of about 1.5 us after the supply and after en closes switches across R_b, R_ref and the filter resistors. The filter capacitor is differential.
     - row startup, after a supply ramp and after an enable edge (5.9 to 11.2 us)
   * - 5
     - Gain cells near 0.9 V drop 0.3 V on their loads and leave the second cell's tail without headroom at ss_cold.
     - blocks function at ss_cold
     - Loads drop about 0.25 V at gm/ID near 10. The tails keep 0.27 V at ss_cold. At ss_hot they sit at the edge of saturation (0.22 V against 0.23 V).
     - ``make levels``; rows function and eye at every corner
   * - 6
     - The code was the one whose table gain is nearest 78 dBOhm, which ignores the measurement, so a part reading 80 dBOhm ships at code 8.
     - blocks gain
     - The procedure predicts G(c) = G_measured + T(c) - T(8) and picks the code nearest 78 dBOhm.
     - pytest known answers at the middle and both ends; row gain at every corner
   * - 7
     - A x10 slip or a clipped reading passes and returns code 0 or 15.
     - blocks the bad-measurement test
     - The procedure rejects a ratio of the two readings outside 2 +- 0.1 and a correction more than half a step beyond the table.
     - pytest: slip, clip, missing, non-numeric, negative and zero readings must fail
   * - 8
     - The trim switches sit near 0.6 V, where the NMOS barely conducts at ss_cold, and the upper steps shrink.
     - costs 0.2 to 0.3 dB of gain window
     - Every branch is built from one unit of rppd and a transmission gate whose PMOS carries the ss_cold case. The switch is 5.1% of its unit at ss_cold. The fixed RF has no switch, so the share still moves the law slightly.
     - ``make levels`` trim table at ss_cold against tt (0.127 dB, half a step is 0.154 dB); row gain at ss_cold
   * - 9
     - A power-up transient for every mismatch sample costs about a minute a sample.
     - costs CI time
     - The offset bench reads the closed loop's operating point and confirms it with a 2 us transient, and every transient sets its maximum step.
     - offset row, 30 samples at tt; CI time in the README
   * - 10
     - The noise entries of the first budget added to more than it stated and left out the kT/C of the coupling and reference capacitors.
     - minor
     - The noise is taken from .noise on the whole receiver, and the levels run breaks it down by block. The offset loop turned out to contribute as much as RF.
     - row noise; ``make levels`` noise breakdown; the model's breakdown waits for the model
   * - 11
     - Re-trimming at every corner hides drift: a slow part trimmed at 27 C can sit 1.6 dB lower at 85 C with one code, while the bench reports 78 dBOhm.
     - hides a gain miss
     - Each process corner is trimmed once at the tester condition (1.2 V, 27 C), and the trim, ac, noise and eye benches hold that code at the corner's own supply and temperature. The slow part drops 1.3 dB toward 0 C and keeps 0.28 dB of margin.
     - trim, ac, noise and eye benches
   * - 12
     - With the architecture's RF of 1.45 kOhm, 0.9 pF and an open-loop gain of 6, the TIA closes near 0.6 GHz and the chain misses its bandwidth budget.
     - blocks bandwidth margin
     - RF at code 8 is 1.0 kOhm with an open-loop gain of 12, and the splitter and gain cells take the lost gain (2.0, 2.15 and 2.15 at tt).
     - ac bench; ``make levels`` stage gains
   * - 13
     - A start-up figure taken from the differential output alone passes when the bias core stays off, since both outputs then sit at vdd with no difference.
     - hides a dead start
     - The receiver counts as settled only when vtia, the output common mode, the differential offset and the supply current are within 10 mV, 10 mV, 20 mV and 2% of the operating point. A receiver that never gets there reports the whole window (30 us after the supply, 22 us after en), so the row fails.
     - startup bench and the project's row startup_settled; the planted fault that wires the bias core's start-up kick to the wrong node, which leaves the core off and fails the row; pytest of the settling measurement
