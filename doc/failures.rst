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

The error amplifier reaches 24 dB of DC gain rather than its budget of 26 dB (design notes, Budgets), because its input sits near 1.0 V while its load nodes sit one PMOS gate voltage below the supply, which leaves the input pair little drain voltage. The loop's DC gain is 7.2 at tt (offset_loop bench), inside its window of 5 to 15, so the cell was kept.

Planted fault no longer applying
--------------------------------

After size notes were added to the trim array's schematic, the planted fault that reverses its bit order no longer applied, and the faults check failed in CI. The patch carried the old lines as context. It was made again against the current schematic, and a test now dry-runs every planted fault against the tree, so that an edit that breaks one fails the tests before sign-off.

Gain drift after trim
---------------------

The slow part lost 1.4 dB from the tester condition (1.2 V, 27 C) toward 0 C and 1.14 V, which left the gain row 0.06 dB of margin at ss_cold with low-resistance passives. The bias core ran at l = 1 um near gm/ID 16 and its current fell at cold, while the short-channel pairs' gm did not follow. M25, diode-connected, also ignored the gain cells' tail drain voltage, which rises with the supply. The core now runs at the pairs' length and current density, a quarter of its resistor's conductance is rhigh, and the tail reference follows the gain cells' tail level. The drift at code 8 is at most 0.24 dB (``python3 -m receiver.drift``, schematic).

Offset correction of one sign only
----------------------------------

An operating-point sweep of a DC offset placed between the splitter and gain cell 1 showed that the loop corrected a positive offset at full loop gain but lost control of a negative one beyond 13 mV, 2 sigma of the splitter's offset. M7, on the amplifier's high-impedance output, carries the loop's action, and M8 on the diode side is nearly a fixed current, so in one sign the correction ends when M7 turns off at its 50 uA. The correction pair went to twice the amplifier's load (100 uA a device), which holds the loop to 25 mV, and the filter resistors went from 663 kOhm to 2 MOhm so that the loop gain near 30 keeps its crossover and the low cutoff. A pair of three times the load reached 40 mV but put the offset loop's noise at 156 nA and the receiver over 250 nA at ff_cold, so it was not kept.

Bias core with parallel instances
---------------------------------

Six parallel instances of the core's M14 and M15 would have cut the tail current's mismatch sigma from 7.2 to 4.1 uA, because the kit draws one length mismatch per instance. With them, the receiver's operating point failed to converge in 6 of 35 runs of the 16-code trim table over the process corners and the ends of the ranges, and with one instance each none failed. One instance each is kept.

Layout scripts
--------------

Magic reloaded a ``tia.mag`` left from an earlier run and drew over it, so every script now deletes its cell's .mag and .gds when it starts, and the make rule removes a stale GDS before Magic runs, because Magic exits 0 when a script fails. The first dummy transistors had their gates on the rails and LVS counted 24 devices against 23, because signoff drops a dummy only when its drain, gate and source share one net. The generator's Metal2 on every source and drain strip raised the TIA's out wiring from 54 to 94 fF, so the devices are generated without it and Metal2 sits only at the vias. rhigh segments at the generator's 0.48 um spacing broke EXTB.b once the marker layer was added around each head, and they are spaced 0.7 um. The generator's via pads on rhigh broke M2.d and are left out. The splitter first failed LU.b with no substrate tie within 20 um of the pair and the tail. Magic's cap_cmim generator clamps w and l at 30 um unless its limits are raised, and a one-finger PMOS of w = 0.15 um from the generator breaks M1.b and M1.d, so the bias script draws that gate contact itself.

Planted faults that no longer reached a bench
---------------------------------------------

After the input core and the bias cell were drawn, a sign-off run reported both circuit faults as not caught. Each patched only a schematic, and the receiver's benches now simulate the extracted layouts of those cells, so the slip never reached a simulation. Each fault now makes the same slip in the schematic and in the layout script, as a designer who draws from a wrong schematic would, so that LVS still matches. The trim fault was also no longer caught by the gain row at most corners, because the corners now trim near code 5, where a swap of trim0 and trim3 moves the tester's code-8 reading and the chosen code in ways that the procedure partly corrects. The trim bench now takes the 16-code table at the tester condition and the project's row trim_table holds it to the shipped steps, which reads 0.09 to 0.17 dB clean over the five corners and 5.8 dB with the swap.

Start-up fault not counted as caught
------------------------------------

A whole run of CI on a clean clone reported the planted start-up fault as not caught. With the kick on the wrong node, the startup bench's reference operating point at full supply did not converge at ss_cold, so that corner gave no value, and a row with a missing value is no catch, although the receiver failed to settle at tt, ff_cold and ff_hot. A nodeset on the core's two gate nodes now lets the reference operating point find the running core. The healthy receiver's start-up figures did not move at the five corners.

Model fit of the TIA's input noise
----------------------------------

The first fit of the TIA block's input noise took a white term, a flicker term, the gate resistor's noise below f_gate and the capacitive term, and it missed the simulated density by a factor of e on average (rms log error 1.0 at tt, a scratch run of the model bench on the extracted core, not kept). Below f_gate, where M2's gate follows vbp, the density falls as 1/f and then as 1/f^3. That is the bias line's flicker noise reaching M2 through R_G, so a term for it (flicker shaped by the same corner) was added. The fit then holds within 2% rms from 1 kHz to 1 GHz, and the model's noise meets the whole receiver's .noise within 0.4% at the five corners (model bench, signoff run signoff/rx.toml).

The offset loop's density first failed its fit in the same way (rms log error 0.89 at tt), because above about 30 MHz it flattens into a floor under 1 nV/sqrt(Hz) that none of its shapes holds. That floor adds under 1% to the receiver's output noise, so the loop's density is fitted from 1 kHz to 30 MHz. The TIA's transfer fit first drove z_low to zero, because its start value had the opposite sign to z0. It now starts from the signed low-frequency value.

Model block run at another transistor corner
--------------------------------------------

At ff_cold the model bench stopped when the TIA block with the kit's typical transistors reported a singular matrix at a bias cell node during the 16-code loop, which solves the operating point again at every code. ngspice recovered by gmin stepping, but the bench voids any run that reports a singular matrix. The runs at the other transistor corners only need the 20 MHz gain of each block, so the 16-code table now runs in its own deck at the corner's own transistors.

Low-cutoff fault too small to catch
-----------------------------------

The circuit fault that must move a model figure was first a quarter-area slip of the offset filter's capacitors (half the side). The low cutoff rose from 99 to 204 kHz to 220 to 448 kHz over the five corners (ac bench, extracted core) and stayed inside the 500 kHz limit, because the coupling corner and the loop's second pole do not scale with the filter capacitor. The planted slip is a decimal one (l = 5.77 um rather than 57.7 um), which is caught at ss_cold (663 kHz) and ff_cold (699 kHz).

Error amplifier pair too wide for its headroom
----------------------------------------------

An error amplifier pair of 64 um by 2 um cut the amplifier's offset sigma from 1.18 to 0.62 mV but did not raise the loop's gain, because the pair's vds is only 0.16 to 0.21 V: its gate sits at the outputs' common mode and a wider pair sits higher on its tail. At 128 um by 4 um the amplifier's gain fell to 8.3 at ss_hot. After the gain-cell loads went to 180 Ohm and the common mode rose by 40 mV, the 64 um pair left a loop gain of 7.1 and an offset of 6.6 mV at 3 sigma at ss_hot (model bench, schematic TIA). The pair went to 24 um by 2 um.

Longer offset filter resistors
------------------------------

Doubling the filter resistors, to keep the loop's crossover with a wider pair, left the receiver unsettled until 21.3 us after enable at ss_hot, over the 20 us row, and took 7.5 MHz of bandwidth at ss_hot, because the kit's rhigh model puts half of the body's capacitance at each terminal, which is on the outputs. The resistors stayed at 2 MOhm. With the cascoded receiver's lower loop gain, 2 MOhm then failed the start-up row at two crossings (still 21 mV off 22 us after enable at ss_cold_wcs, 20.7 us at fs_hot), and the resistors went to 1 MOhm.

Trim span centred without bandwidth to spare
--------------------------------------------

Scaling every resistor of the trim array to 0.84 centred the untrimmed gain in the trim span and moved the corners four codes up to the same RF, but the bandwidth fell from 649 to 595 MHz at ss_hot and to 587 MHz at ff_hot. The units that are open at the higher codes couple their mid nodes to out and add feedback capacitance. The centring was kept only with the cascoded TIA, whose bandwidth pays for it.

Cascode gate at half of vbp
---------------------------

With vbc at half of vbp, M2 kept only 12 and 14 mV over its vdsat at ss_cold and ss_hot, because vbc follows vbp while M2's source follows vdd. The divider went to 0.4 of vbp, which leaves 43 and 50 mV.

Start-up fault unseen at ss_cold after the cascode
--------------------------------------------------

With the cascoded TIA, the start-up bench's reference operating point did not converge at ss_cold with the start-up fault planted, so the fault's row gave no value there and the faults check did not count it as caught, although the row missed at the other four corners. The bench now also sets the cascode nodes vbc and d2 for that operating point. The healthy figures are unchanged, and the faulted row reads a value at every corner.

Drawn gain cells slower than their schematic
--------------------------------------------

With the gain cells drawn, the receiver's bandwidth at ss_hot fell from 682.7 to 628.4 MHz at code 10 (ac bench, every cell extracted). Each output of the drawn cell carries 50 fF, mostly the pair's drain strips against the tail band, where the schematic had estimated 10 fF, and the band-limit MIMs had been sized on that estimate. The MIMs went from 9 um to 6 um, which counts the drawn wiring as part of the band limit.

Bandwidth over the trim spread missed at 7 um
---------------------------------------------

With the band-limit MIMs at 7 um the new row bandwidth_trim_spread read 583.6 MHz at code 14, ss_hot, because one sigma of 0.55 dB sends a 3 sigma part four codes above the nominal code 10. At 6 um it reads 619.5 MHz there.

Offset amplifier bench without the lower end of its range
---------------------------------------------------------

``make blocks`` stopped at ff_cold: the 24 um pair's tail stays above 0.15 V for every input common mode down to 0.5 V, so the measurement of the range's lower end found no crossing and ngspice failed. The common-mode sweep now starts at 0.3 V.

Model bench on the drawn error amplifier
----------------------------------------

With the error amplifier drawn, the model bench stopped on ``no such device n.xloop.xamp.xm1``: its deck named the input pair and the mirror by their schematic instances. The bench now takes one finger of each from the netlist it simulates, by its nets.

Filter fault no longer reaching a bench
---------------------------------------

With the offset filter drawn, the planted fault that entered its MIMs at a tenth of their length in the schematic alone was not caught (.ci/run on 2f9261c): every bench simulates the extracted filter, so the slip reached none. The fault now makes a decimal slip in the filter's resistors in the schematic and in the layout script alike, which keeps the drawn cell connected and matched to its schematic, and the offset loop's margin falls to 28.5 degrees at ff_cold and 37.2 at tt (signoff sim in a patched copy).

TIA loop bench stopped on its own comparison
--------------------------------------------

The same run gave no TIA margin at tt: with the feedback capacitor in at code 0, the voltage injection alone, which the bench prints beside the loop for comparison, stays above 1 up to the end of the sweep, and the margin measurement refused it. The double-injection loop itself read 54.9 degrees at code 8 there. The bench now prints that the voltage injection has no downward crossing.

Transimpedance plot at the wrong code
-------------------------------------

After the ac bench began to read the bandwidth at every code of the trim spread, each code's run wrote the same ac.txt, so the file left in the run folder was the highest code's, and the datasheet's transimpedance plot showed about 80 dBOhm at tt. The bench's own figures were right, since it read each response before the next run. Each extra code now writes its own file, and ac.txt stays the trimmed code's.

Two-lane transients with the default solver
-------------------------------------------

The first two-lane PRBS7 transient of 283 ns took 712 s at tt, against 128 s for the single receiver's, with every lane cell extracted. The two chains and the package make a matrix on which ngspice's default sparse solver spends about four times as long a step. With ``.options klu`` the same 30 ns took 22 s instead of 79 s, and rx2.toml sets klu for every two-lane run.

Operating points voided by the klu solver
-----------------------------------------

With klu, the first Newton pass of an operating point reports ``singular matrix`` on the PSP models' internal noise nodes, which carry no DC path, and ngspice then converges by gmin stepping. The runners' log check voided every such run. rx2.toml starts each operating point with gmin stepping (``noopiter``), and the two-lane benches accept a singular matrix only while a gmin or source stepping is under way and only when that stepping then completes. Any other singular matrix, as in a transient step, still voids the run (tests/test_sim.py).

Lane b unsettled long after its enable
--------------------------------------

With the first leg (ramp resistor 40 um, window timer source l = 2 um) lane b's window closed 1.7 us after its enable, while its TIA output was still 60 mV below its operating point. The coupling capacitor carried the rest onto the splitter's gate, and lane b's output swung 160 mV and was still 2.2 mV off 14 us after the enable at tt. The ramp resistor went to 20 um, which brings the lane's current up over about 1.6 us, and the timer source to l = 7.5 um, which closes the window about 5 us after the enable. Lane b then settles in 3.6 us at ss_hot (startup2 and lane_switch benches, schematic bias leaves).

Crosstalk over its budget with 100 pF of decoupling
---------------------------------------------------

With 100 pF and 2.6 Ohm a lane, lane b's output moved 1.53 mVpp with lane a at 100 uApp, 0.214 uApp at lane b's input against 0.2 (crosstalk bench, tt). An ac run of lane a's input to lane b's output showed the mutual inductance between vss_a and vdd_b as the path (20 dB less without it) and lane b's supply resonance near 450 MHz as the peak, where the PRBS7 spectrum is still strong. With 200 pF and 2.0 Ohm the resonance is damped and moves below 400 MHz, the ac coupling's peak falls from -61.3 to -68.7 dB, and the crosstalk is 0.165 uApp at tt.

Lane gain 4.8 dB low at ss_cold
-------------------------------

With the tail reference current at 216 uA, the leg's NMOS current switch lost its overdrive to the body effect at ss_cold: its source sits at vbn, 0.49 V, and its gate at 1.14 V. The switch then limited the current, and the core's source left saturation at 1.04 V, so both lanes' tails ran low and the gain after trim was 73.2 dBOhm (gain2 bench, ss_cold). The switch is now a PMOS whose source rises with the line until it passes the current, which the core's source allows up to about 0.9 V. The iref line's switch became a PMOS too. The lanes then read 78.17 dBOhm there.

Power-off current with the photodiodes lit
------------------------------------------

The first power2 bench measured 48.3 uA with both lanes off at tt, because the photodiode sources held the last level of their PRBS7 pattern, 2 to 22 uA a lane, into the off run. The off run now has dark photodiodes, and reads 4.3 uA there.

Lane split over its row
-----------------------

The bias core's mismatch is shared, so the lanes part only by their own legs and chains. With the leg's tail reference device M9 at the single receiver's half tail unit (w = 5 um, l = 0.5 um) the difference of the lanes' 20 MHz gains at code 8 was 1.342 dB at 3 sigma over 16 mismatch seeds (split bench, tt), against 0.8 dB, at which the tester refuses a part. Runs with mismatch in one cell alone gave 0.165 dB of split sigma from the legs and 0.082 dB from the core's per-lane sources over 8 seeds. M9 sets every tail of its lane, so its area was raised at its current density: four tail units' width at 216 uA gave 0.978 dB, which rose to 0.801 dB once the current switch no longer limited the current. At eight units' width (w = 40 um, 432 uA), the legs alone give 0.115 dB of sigma over the same 8 seeds.

Lane switch bits lost to the source's digits
--------------------------------------------

The first lane_switch run counted 7 and then 23 bit errors on lane a at ss_hot, with eyes of -10 to 53 mV in windows where the function bench opens 130 mV. The PWL source wrote its times with five digits, which put edges 62.5 ps apart at 30 us on the same 3 ns grid, and the transient stepped 110 ps in the windows. The two-lane benches now write eleven digits. With the times right, the steps of about 110 ps that the edges and the truncation error set in the windows left no error (lane_switch bench, ss_hot and ff_cold).

Crosstalk read from the time grid
---------------------------------

With the two-lane PRBS7 runs at a 50 ps step, the crosstalk row read 0.527 uApp at tt, against 0.082 at 25 ps. The row is the difference of lane b's output in two runs, and the victim's own edges rise at about 1.6 mV/ps, so a few picoseconds of difference between the two runs' time grids read as millivolts. At 12.5 ps the difference is 0.446 mVpp against 0.575 at 25 ps, and at the victim's decision instants 0.387 against 0.393 mVpp. The crosstalk runs keep 25 ps, where the row reads about 30% above the converged figure, and the other two-lane PRBS7 runs step at 50 ps.

