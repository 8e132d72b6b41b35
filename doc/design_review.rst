Design review
=============

Two readings of the receiver's plan against the specification found the cases below by hand calculation. Rows 1 to 10 are the findings of the first, which were fixed in the plan before design. Rows 11 to 13 are the cases of the second, which held for the plan and were fixed in the design. Rows 14 to 18 are the findings of a review of the landed receiver, each shown by a run or by reading the netlists. Rows 19 to 26 are the cases that a fresh review found against the two changes of the correction path and the bias core. Rows 27 to 30 are the cases that a fresh review found against the cascoded TIA and the changes that came with it. It too was given only the requirement and a description of the change and worked by calculation from the kit's model files, without simulation, and rows 31 to 33 answer findings of a review of the landed receiver's run time, low-frequency peaking and trim span. It was given only the specification and the changed description and worked by calculation from the kit's model cards and process specification, without simulation. Rows 39 to 43 are the five findings of the review of the two-lane receiver's plan, which was given the specification and the plan's Two-lane receiver section and worked by hand calculation. Each case is answered here with a run. Each row gives the case, its severity, how the design answers it and the run that covers it. Figures are from the runs named in the last column, on the schematic or the extracted cells as those runs say.

Before the repairs of rows 14 to 18, every bench of signoff/rx.toml was run at the two corners that the five locked corners added or changed (``signoff sim signoff/rx.toml BENCH --corner ff_hot`` and ``--corner ss_cold``, on the landed schematics). The noise row missed at ff_hot, where the part trims to code 1, and the gain row held with 0.06 dB to spare at ss_cold.

.. list-table:: The landed receiver at ff_hot and ss_cold (signoff sim, schematic)
   :header-rows: 1

   * - Bench, figure
     - ff_hot
     - ss_cold
   * - trim: code, gain (dBOhm)
     - 1, 78.30
     - 11, 76.56
   * - ac: bandwidth (MHz), low cutoff (kHz)
     - 964.9, 167.6
     - 782.8, 225.7
   * - noise (nA)
     - 255.8
     - 203.2
   * - eye: height (mV), width (UI)
     - 163.1, 0.98
     - 132.4, 0.95
   * - function: bits in error of 254
     - 0
     - 0
   * - power (mW)
     - 11.83
     - 9.32
   * - tia_loop, voltage injection alone (deg)
     - 103.9
     - 104.8
   * - offset_loop (deg)
     - 91.6
     - 92.6
   * - startup (us)
     - 13.5
     - 2.9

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
     - row noise; ``make levels`` noise breakdown; the model bench prints the noise by block and the row model_noise holds it to the .noise run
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
   * - 14
     - Noise had no margin at the hot, fast, high-resistance end (235.9 nA at ss_hot, 255.8 nA at ff_hot at code 1). The error amplifier's mirror load M3 and M4 formed a 1:1 mirror with the correction pair, so its drain noise reached the splitter's loads at full bandwidth, 84 nA each above 1 MHz at ff_hot.
     - blocks noise at ff_hot
     - An rhigh and MIM low-pass (about 100 kOhm and 1 pF to vdd) sits between each amplifier output and its correction gate, so the loop acts through the mirror only up to about 1 MHz. Above 1 MHz the amplifier's M3 and M4 now give 15 to 23 nA each at code 8. The receiver reads 201 to 219 nA at the five corners on the extracted core.
     - row noise at every corner; ``make levels`` offset-loop noise by device and band; row offset_loop_phase_margin
   * - 15
     - A slow part trimmed at 1.2 V and 27 C lost 1.4 dB toward 0 C and 1.14 V, which left the gain row 0.06 dB at ss_cold on low-resistance passives. The bias core's devices ran at l = 1 um near gm/ID 16, so the pairs' gm did not follow its current.
     - blocks gain at ss_cold
     - The core's gm-setting devices run at the pairs' length and density, a quarter of the core resistor's conductance is rhigh, and the tail reference follows the gain cells' tail level (Bias cell, section Constant-gm core). The drift at code 8 is at most 0.24 dB for tt, ss, ff, sf and fs with their passives.
     - ``python3 -m receiver.drift`` in ``make levels``; row gain at every corner (77.97 to 78.27 dBOhm)
   * - 16
     - The TIA loop was taken by a lone voltage injection between the inverter's output and the trim array, where the inverter's output resistance (about 400 Ohm) is not small against RF. The margin read 103 to 105 degrees.
     - hides a margin
     - The tia_loop bench takes a voltage and a current injection at the same point in two copies of the core and forms T = (Tv Ti - 1)/(Tv + Ti + 2). The margin is 71 to 74 degrees, worst at code 0, against 108 degrees from the voltage injection alone at tt, and a third copy gives the closed-loop peaking at codes 0 and 15.
     - row tia_phase_margin on the extracted core (input_core.toml and rx.toml); pytest of the double injection on a known amplifier and load
   * - 17
     - At ss_hot gain cell 2's tail had 0.217 V against a vdsat of 0.229 V, and the error amplifier's 0.167 V against 0.185 V.
     - costs function margin
     - The gain-cell pairs are 80 um wide at 1 mA a side from 18 tail units, so their gate-source voltage falls and their loads drop 0.22 V. The error amplifier's input pair is 16 um by 2 um. Every tail keeps 67 mV or more above its vdsat at the five corners.
     - ``make levels`` tail margins
   * - 18
     - The residual offset was 18.9 mV at 3 sigma over 30 samples, above the 15 mV budget, with the error amplifier's input pair at 4 um by 2 um.
     - costs offset margin
     - The input pair is 16 um by 2 um (offset sigma 1.2 mV), and the loop's DC gain is 28 to 47 with the correction pair of row 19.
     - row offset, 30 samples at tt
   * - 19
     - The correction device on the amplifier's high-impedance output carries the loop's action and M8 on the diode side is nearly a fixed current, so a splitter offset of one sign is corrected only until M7 turns off at 50 uA, about 2 sigma. Beyond it the residual grows with the open-loop gain.
     - costs offset yield
     - The correction pair carries twice the amplifier's load, 100 uA a device, and the filter resistors went to 2 MOhm to keep the crossover. An offset of -30 mV at the splitter output (about 4 sigma) leaves 8.6 to 32.7 mV, and -20 mV leaves 3.7 to 4.6 mV. A pair of three times the load held -40 mV to 7 mV but put the receiver over 250 nA of noise, so 5 sigma at ss_cold is not reached.
     - ``make levels`` residual offset against a placed offset; row offset
   * - 20
     - With the upper figures of the changed description (a loop gain near 12 and a crossover of 0.3 MHz) the new low-pass leaves 54 degrees of offset-loop margin.
     - blocks offset-loop margin if it held
     - The loop gain is 28 to 47 with a filter pole of 3.3 to 5.6 kHz, and the low-pass is placed by the margin bench. The margin is 70 to 80 degrees at the five corners.
     - row offset_loop_phase_margin; the offset_loop bench prints the loop's DC gain
   * - 21
     - A loop gain well above 12 raises the low cutoff, (1 + T0) f_p plus the coupling corner, toward 540 kHz with low MIM and hot R_b.
     - blocks low cutoff if it held
     - The filter pole moved down with the loop gain. The low cutoff is 99 to 204 kHz at the five corners.
     - row low_cutoff at every corner and at the crossings
   * - 22
     - The core's current mismatch is set by the offset of M14 and M15 over about 48 mV across the core resistor, 7.3% sigma by calculation (7.2 uA of 105 uA simulated), so the untrimmed gain moves about +3.0 and -3.7 dB at 3 sigma.
     - costs trim range
     - Not fixed. The trim covers -2.8 to +3.4 dB about code 8, and the corners trim to codes 4 to 6. Parallel core instances halved the spread but broke convergence of the operating point (Design failures, section Bias core with parallel instances).
     - bias mismatch run of ``make blocks`` (30 samples at tt)
   * - 23
     - M15 sits at 0.11 to 0.14 V against a vdsat of 0.13 to 0.16 V, so its DIBL sets part of the core current, and the kit's corners do not move DIBL.
     - costs margin
     - Not fixed. The corner and crossing runs hold the rows, and the drift holds at 0.24 dB, but a DIBL spread beyond the kit's corners is not simulated.
     - bias op run of ``make blocks`` (M15 drain-source and saturation voltages)
   * - 24
     - The error amplifier's wider input pair lowered its drain-source voltage, which might leave it in triode at fs and 0 C.
     - costs loop gain if it held
     - The input pair keeps 0.255 to 0.321 V against 0.186 to 0.240 V of vdsat at the five corners, and the loop's phase margin and low cutoff hold at the crossings, sf and fs included.
     - offset block bench of ``make blocks``; crossings runs
   * - 25
     - The splitter's tail is referred to vb, not to vdd, while vbn now falls with the supply, so the splitter's current falls 2 to 5% over the supply range.
     - minor
     - Kept. The gain cells gain what the splitter loses, and the drift table holds within 0.24 dB.
     - ``python3 -m receiver.drift``
   * - 26
     - The bias description claimed the pairs' current density for the gain cells, which run at 12.5 uA/um against the core's 22 uA/um.
     - minor
     - The Bias cell notes state the density of each stage, and the drift table shows the tracking that results.
     - ``python3 -m receiver.drift``
   * - 27
     - The offset loop's low cutoff, taken as (1 + T0) times the filter pole with 2 MOhm at 0.75 of nominal and 5.37 pF, reaches 594 kHz at a cold low-resistance corner if the loop gain of 31 is there.
     - blocks low cutoff if it held
     - The filter's two MIMs sit across fp and fn in both directions, so each side sees twice their 10 pF and the pole is about a quarter of the reviewer's. The ac bench reads 96 to 249 kHz at the five corners with the 1 MOhm resistors that followed (row 29), and 77 to 248 kHz at the crossings.
     - row low_cutoff at every corner; make crossings
   * - 28
     - With vbc at half of vbp, M2's vds follows half of the supply and of the PMOS threshold, and leaves 30 to 80 mV over vdsat at 1.14 V and ss, while M4 has 0.27 to 0.40 V. M2 at low vds also carries 15 to 30% less than 25 times its replica.
     - costs margin
     - The levels run showed 12 and 14 mV over vdsat for M2 at ss_cold and ss_hot with the half divider. The divider went to 0.4 of vbp, which leaves M2 43 and 50 mV and M4 55 mV at those corners. M2 carries 2.1 mA at tt, 16% under 25 times the replica, and the design notes say so.
     - levels run (tia M2 and M4 vds over vdsat)
   * - 29
     - The raised common mode (180 Ohm loads) and a wider error amplifier pair together take 56 to 76 mV from the pair's vds, to 0.09 to 0.26 V.
     - costs margin
     - Found in the runs too: with the 64 um pair the loop gain fell to 7.1 at ss_hot. The pair went to 24 um, the loop gain is 12.5 to 31 and the offset 4.8 mV at 3 sigma. With the lower loop gain the start-up failed at two crossings with 2 MOhm filter resistors, which went to 1 MOhm.
     - offset_loop and offset benches; make crossings
   * - 30
     - With the rppd heads, the fixed resistor grew 1.165 times and the units 1.136 times, so the unit-to-fixed ratio with the switch fell from 14.67 to 14.26 and the trim's prediction is off by 0.14 dB at code 15.
     - minor
     - The fixed resistor went to 6.38 um, which restores the ratio. The table bench reads 0.10 to 0.17 dB against the shipped steps.
     - row trim_table at every corner
   * - 31
     - CI took 55 minutes against the 30 that the specification aims at: the tester's readings stepped at 20 ps and every after-trim bench ran them, the PRBS7 decks stepped at 5 ps, and the crossings ran in CI.
     - costs CI time
     - Tester at 200 ps and PRBS7 at 25 ps, each shown at tt to give the same figures, the trim table as its own bench, each fault on the shortest bench that catches it, the crossings in sweeps/. .ci/run passed in 1031 s on a clean clone of b5cddb3.
     - .ci/run; design notes, Sign-off run time
   * - 32
     - The transimpedance rises 0.9 to 1.6 dB near 0.4 MHz, where the offset loop's gain is near 0.3 at about -130 degrees, and its effect on data with long runs was not shown.
     - costs margin
     - The wander sweep sends runs of 72 equal bits between PRBS7 stretches at tt and ff_cold. On the landed receiver it read 3.6 and 5.3 mV of droop, 5.1 and 8.6 mV of eye-centre shift after a run, and no bit in error. The peaking was not reduced: the 1 MOhm filter that the crossings' start-up needs raises it to 0.8 to 2.0 dB, and the wander on the present receiver is recorded in the design notes (Baseline wander).
     - make wander
   * - 33
     - Magic printed about 26,000 lines into the CI log.
     - minor
     - Magic's output goes to build/layout/raw/CELL.log, and the make rule prints its tail when Magic writes no GDS.
     - make layout in .ci/run
   * - 34
     - The cascode leaves the TIA loop 48.8 degrees at code 0 and ss_cold, and 46.3 degrees at ss_cold_wcs, so an input pad, a longer input wire or a photodiode a little under 0.5 pF takes it below 45.
     - blocks margin
     - A 16 fF MIM across RF, switched in with a unit's switch at the input end while bit 3 is low (design notes, TIA loop stability, with the levers and three recorded attempts). The worst code moves to code 8, 54.7 degrees at ss_cold (signoff sim, every cell extracted), against a budget of 52 at the locked corners and 50 at the crossings.
     - row tia_phase_margin at every corner; make crossings
   * - 35
     - The bandwidth row is read at the nominal part's code, but mismatch sends a low part three or four codes higher, where the open units' feedback capacitance costs about 6% a code: 611 MHz at code 13 at ss_hot on the former gain cells.
     - blocks bandwidth of some parts
     - The project row bandwidth_trim_spread reads every code that 3 sigma of mismatch reaches, and the row mismatch_sigma holds the sigma that it assumes. The drawn gain cells carry 50 fF on each output against the 10 fF estimate, which took ss_hot from 682.7 to 628.4 MHz, and their band-limit MIMs went from 9 um to 6 um: 619.5 MHz at code 14, ss_hot (design notes, Bandwidth over the trim spread).
     - rows bandwidth_trim_spread and mismatch_sigma
   * - 36
     - The model's bandwidth read 4 to 7% above the transistors', because its TIA is a second-order form without the cascode node's pole.
     - minor
     - The TIA's transfer in the model carries the cascode pole f_cascode, fitted with the others up to 10 GHz. The model's bandwidth is 1.0% from the transistors' at ss_cold and 2.4% at tt (signoff sim of the model bench).
     - row model_bandwidth at every corner
   * - 37
     - The offset-loop block figures were from the 16 um pair and the 2 MOhm filter, and the layout note's table of net capacitances from an extraction of an older TIA.
     - minor
     - ``make blocks`` was run again on the present cells, after its amplifier bench swept the common mode from 0.3 V, since the 24 um pair's tail stays above 0.15 V down to 0.5 V at ff_cold and the bench found no lower end of its range. Every net of the layout note was extracted again from the present layouts.
     - make blocks; signoff extract
   * - 38
     - The model bench read the error amplifier's operating point from devices named by the schematic, which the extracted cell does not have.
     - blocks the model rows once the amplifier is drawn
     - The bench finds one finger of the input pair and one of the mirror's diode by their nets in the netlist that it simulates, with tests on a drawn and a schematic netlist.
     - row model_noise at every corner; tests/test_model.py
   * - 39
     - One start-up window for both lanes: lane b enabled while lane a runs gets no window, and its TIA step rides the coupling capacitor onto the splitter's gate and decays with R_b C_c = 2.4 us, or a retriggered window shorts lane a's R_b, R_ref and filter resistors for 1.4 to 1.9 us.
     - blocks start-up and the running lane's data
     - Each bias leg has its own window timer, reset while its lane is off and started by its own enable, with its own st and stb, and the core runs while either enable is high (a static NOR and inverter). The window closes about 5 us after the enable, past the lane's current ramp. Lane b settles in 3.6 us at ss_hot and 2.3 us at ff_cold while lane a carries PRBS7 with no error (design notes, Two-lane receiver).
     - rows lane_switch, lane_switch_settle at ss_hot and ff_cold; startup2 at every corner
   * - 40
     - Per-lane switches on shared voltage lines: lane b's 1.5 to 2.5 pF of clamped tail gates pull a shared vbn from 0.456 to 0.2 V when joined, and lane a's tails and TIA current dip for tens of bits.
     - blocks the running lane's data
     - The core sends each leg four currents and no voltage: the tail reference, the splitter reference, the vc sink and the iref copy. Each leg builds its lane's vbn, vbp, vb and vbi on its lane's supply, and its enable cuts its own four currents with PMOS switches and clamps its own lines. Lane a's 20 MHz gain moves by 0.0001 dB between lane b off and on at ss_hot and ff_cold.
     - rows lane_switch and lane_switch_gain at ss_hot and ff_cold, both edges of en_b
   * - 41
     - Shared supply: the victim's inverter TIA turns supply bounce into 0.42 uA/mV of input current at low frequency and about 1 uA/mV near 500 MHz, and a 2 nH wire with undamped decoupling peaks at 20 to 100 Ohm, while an 8 mA enable step faster than 1 ns rings 16 to 36 mV.
     - blocks crosstalk and the running lane's eye
     - Each lane has its own vdd and vss pads. Each lane carries 200 pF of MIM decoupling in series with 2.0 Ohm of rsil, near sqrt(L/C) = 2.6 Ohm of its 1.4 nH supply loop. The leg's ramp (R2 into C1 and the tail gates) brings a lane's 8 mA up over about 1.6 us. The benches feed every supply through a bond wire of 1 nH and 0.2 Ohm with 0.3 nH to its neighbour and a 0.5 pF pad.
     - rows supply_coupling and crosstalk at every corner; lane_switch
   * - 42
     - A crosstalk budget of -40 dB leaves 1 uApp at the victim with a 100 uApp aggressor, which costs about 1 uApp of sensitivity.
     - costs sensitivity
     - The crosstalk row allows 0.2 uApp referred to the victim's input with the aggressor at 100 uApp (-54 dB), with the victim's own data present. The model takes that budget as a bounded interferer at the decision: 4.07 uApp at ss_cold against 3.86 for one lane (model bench, sensitivity_two_lane_uapp).
     - row crosstalk at every corner; model bench
   * - 43
     - Voltage-referenced tails across two lanes: each mV of vss difference moves a lane's tail current about 1%, and 0.5 Ohm of shared rail moves the running lane's gain by about 0.6 dB when the other switches, in a window of which half a step, drift and table error already use 0.79 dB.
     - costs the gain window
     - Per-lane legs and supplies (rows 40 and 41). The tester reads both lanes with both enabled, picks the code that minimises the larger error and refuses lanes more than 0.8 dB apart (receiver/trim.py, trim_two_lanes, with tests). The lanes' split over the kit's mismatch is its own row, with the share of parts that a normal law of that split puts beyond 0.8 dB. The model's two-lane yield, which draws the shared core's mismatch once a part and each lane's apart, is a function with tests (receiver/model.py, trim_yield_two_lanes) that no bench runs yet, since the single receiver's model bench has no split and the two-lane configuration has no fitted model.
     - rows gain2, gain2_accepted at every corner; lane_split at tt; lane_switch_gain; tests/test_trim2.py
   * - 44
     - mismatch_sigma reads 0.53 dB over 40 seeds, 0.71 dB over 120; the trim yield and code span rest on the first.
     - misleads yield, bandwidth
     - Documents state both; the pending list holds the misses.
     - model bench at tt, 120 seeds, extracted
