Design notes
============

These notes size the feedforward inverter TIA from its small-signal equations and record the operating levels, noise and stability of the whole receiver. Figures marked schematic are from the xschem netlists with estimated wire loads, in the levels run (``make levels``, receiver/levels.py and receiver/drift.py). Figures marked extracted are from the sign-off benches of signoff/rx.toml (run ``signoff run signoff/rx.toml``), where every leaf cell is simulated from its extracted layout. The budgets that the figures are compared against are set out in the next section.

Budgets
-------

The design is sized against its own budgets, which sit inside the specification's limits with room for the corners. The TIA's budget is an open-loop gain of 6 or more, an inverter input capacitance under 350 fF (C_T about 900 fF with the photodiode and wiring) and a feedback capacitance C_f under 60 fF. The error amplifier's budget is 26 dB of DC gain or more, and the offset loop's DC gain T0 was planned at 5 to 15.

.. list-table:: Receiver budgets
   :header-rows: 1

   * - Figure
     - Typical
     - Worst corner
     - Specification's limit
   * - Power
     - 9.4 mW
     -
     - 16 mW at typical
   * - Bandwidth at the trimmed code
     - 950 MHz
     - 700 MHz (750 MHz target)
     - 600 MHz
   * - Noise to 1 GHz
     - 160 nA
     - 190 nA (220 nA target)
     - 250 nA
   * - Low cutoff
     - 200 kHz
     - 350 kHz
     - 500 kHz
   * - Residual offset, 3 sigma
     - 15 mV
     -
     - 30 mV
   * - Eye at 20 uApp
     - 140 mV, 0.85 UI
     - 120 mV, 0.75 UI
     - 100 mV, 0.6 UI
   * - TIA phase margin, every code
     - 60 deg
     - 50 deg
     - 45 deg
   * - Offset-loop phase margin
     - 85 deg
     - 75 deg
     - 60 deg
   * - Start-up
     - 6 us
     - 10 us
     - 20 us
   * - Sensitivity at BER 1e-12 (model)
     - 2.3 uApp
     - 2.8 uApp
     - 3 uApp (stretch)

Feedforward inverter TIA
------------------------

The TIA is an inverter with its feedback resistor RF in the trim array. M1 (NMOS, w = 40 um, l = 0.13 um, 10 fingers) and the feedforward device M3 (NMOS, w = 30 um, l = 0.18 um, 6 fingers) have their gates on the input node and their drains on vtia. M2 (PMOS, w = 200 um, l = 0.13 um, 40 fingers) has its gate coupled to the input through C_p (MIM, 31 by 31 um, 1.44 pF) and biased through R_G (rhigh, 240 kOhm) from vbp, the gate of a 1:25 replica in the bias cell. M2's current is therefore set by the bias cell (2.1 mA at tt), and M1 and M3 take it at their gate-source voltage, which sets the input and output near 0.6 V. M3 carries about half of the current, which is the feedforward device's role in the reference article (Section 3.1): the current it takes flows in the PMOS and raises the PMOS transconductance.

M2's drain reaches vtia through M4, a cascode of the same size whose gate vbc sits at 0.4 of vbp. R2 (rhigh, 111 um) and R3 (rhigh, 74 um) divide vbp inside the cell, and C2 (MIM, 40 by 40 um, 2.4 pF) holds vbc to vdd above 0.3 MHz. M2's gate-drain overlap then lands on the cascode node d2 instead of vtia, so it no longer feeds back to the input through C_p, and M4's own overlap runs from vtia to an AC ground. M2's replica sits at 0.6 V of drain voltage while M2 now sees 0.24 to 0.36 V, so M2 carries about 16% less than 25 times the replica's current. The divider ratio gives M2 and M4 alike margins over vdsat at 1.14 V: 43 and 55 mV at ss_cold, 50 and 55 mV at ss_hot (levels run, schematic).

The coupling of M2's gate divides its transconductance by

    k = C_p / (C_p + C_gs2 + C_gsol2) = 1440 / (1440 + 71 + 84) = 0.903

so that the input sees gm2' = k gm2. Below f_G = 1 / (2 pi R_G (C_p + C_gs2 + C_gsol2)) = 0.42 MHz the gate follows vbp instead and M2 acts as a current source. The 20 MHz trim frequency and the whole data band lie above f_G.

Gain
~~~~

Equation 1 of the reference article, with gm2 replaced by gm2' and no load resistor, gives the low-frequency transimpedance

    Z_T = -(G_m RF - 1) / (G_m + G_ds),   G_m = gm1 + gm2' + gm3,   G_ds = gds1 + gds3 + gds2 gds4 / gm4

where the cascode divides M2's output conductance by gm4/gds4, and the open-loop gain of the inverter loaded by RF is A = G_m / (G_ds + 1/RF).

.. list-table:: TIA at tt, code 8
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1, gm3, gm2 (mS, make levels, schematic)
     - 9.6, 8.9, 19.9
   * - G_m with gm2' (mS)
     - 36.5
   * - G_ds (mS)
     - 1.19
   * - RF at code 8, with the unit switches (Ohm)
     - 1163
   * - Z_T from equation 1 (Ohm)
     - 1100
   * - Z_T simulated at 20 MHz (Ohm, make levels, schematic)
     - 1084
   * - A from the equation
     - 17.9
   * - Low-frequency loop gain by double injection, code 0 and code 15 (tia_loop bench, extracted)
     - 16.4 and 16.3

Z_T is 0.93 RF. Without the cascode, G_ds was 2.53 mS and A was 11.9.

Bandwidth
~~~~~~~~~

The closed loop has the time constant

    tau = RF (C_T / (1 + A) + C_f)

where C_T is the capacitance at the input node and C_f the capacitance across RF. Before the cascode, C_f was 105 fF on the extracted TIA, of which 68 fF was k times M2's gate-drain overlap, and it set RF near 1.0 kOhm at the trimmed codes. With the cascode, C_f holds the gate-drain overlaps of M1 and M3 (30 fF at tt), 2.2 fF of extracted wiring between in and out, and the trim array's units. Each unit couples 4.7 fF from its mid node to out, and an open unit sees that coupling in series with its rppd from in, so the high codes add feedback capacitance: moving every corner four codes up at the same RF took 90 MHz off the receiver's bandwidth at tt (Sensitivity, below). C_T is about 780 fF: 500 fF of photodiode, 42 fF of wiring, 68 fF of M1 and M3 and about 170 fF of M2's gate through C_p.

The extracted TIA carries 50 fF of wiring on out, 22 fF on in, 73 fF on d2 (mostly M2 and M4's side-by-side source and drain strips) and 38 fF on g2 (signoff extract). With A = 17.9 and C_f near 35 fF, RF C_f is about 40 ps and C_T/(1 + A) about 41 fF, so tau is near 95 ps at RF = 1163 Ohm, against 169 ps at 1019 Ohm before the cascode. The TIA alone (block run, schematic, tt, code 6 of the former array) went from 1.04 to 1.48 GHz at the same RF with the cascode, with 1.2 dB of peaking. That bandwidth was spent on a higher RF (1.135 times the former array), on a gain that is centred in the trim span (Gain over process and trim yield, below) and on a band limit in the gain cells (Sensitivity, below). The receiver reaches 755.7 to 1024 MHz over the five corners at the trimmed code, and 619.5 MHz at the worst code that 3 sigma of mismatch reaches (ac bench, every cell extracted, .ci/run on da3649b), against the 600 MHz limit, worst at ss_hot. At the codes 0 to 7 the trim array adds C1's 16 fF to C_f (TIA loop stability, below).

Noise
~~~~~

Equation 2 of the reference article adds the three devices' noise as 1/gm1 + 1/gm2 + 1/gm3, which is the sum for devices in series. M1, M2 and M3 are in parallel at vtia, so their drain noise currents add and the equivalent input voltage noise is

    S_v = (S_id1 + S_id2 + S_id3) / G_m^2

with M2's full drain noise over its reduced transconductance gm2'. M4's drain noise is degenerated by M2's output resistance and reaches vtia divided by about gm4/gds2, so it adds little. The input-referred current noise is then

    S_i(f) = 4kT / RF + S_v (1 / RF^2 + (2 pi f C_T)^2)

and equation 3 integrates it with the noise bandwidths BW_n1 = 1.11 BW and BW_n2 = 1.49 BW, here capped at the 1 GHz integration limit. PSP gives a drain noise S_id near 0.81 x 4kT gm for these devices at tt, against the Gamma of about 2 that the article assumes. At code 8, 4kT/RF is 3.77 pA/sqrt(Hz), RF gives 120 nA and the TIA devices 68 nA integrated to 1 GHz (levels run, schematic). The levels run breaks the input-referred noise down by block.

.. list-table:: Input-referred noise to 1 GHz by block, code 8, nA rms (make levels, schematic)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tia devices
     - 67.9
     - 74.1
     - 71.2
     - 63.0
     - 67.2
   * - tia gate and cascode bias resistors
     - 29.3
     - 27.3
     - 31.0
     - 32.7
     - 28.3
   * - trim array (RF)
     - 120.9
     - 121.2
     - 125.4
     - 124.0
     - 119.3
   * - splitter R_b and R_ref
     - 44.3
     - 45.4
     - 48.3
     - 46.3
     - 42.5
   * - splitter pair and loads
     - 67.1
     - 68.1
     - 66.1
     - 66.3
     - 67.1
   * - gain cell 1
     - 26.5
     - 27.7
     - 25.0
     - 24.4
     - 26.6
   * - gain cell 2
     - 15.0
     - 16.4
     - 12.9
     - 12.6
     - 15.6
   * - offset loop
     - 46.3
     - 35.2
     - 46.6
     - 54.3
     - 45.4
   * - bias
     - 26.4
     - 28.3
     - 28.6
     - 25.9
     - 25.1
   * - Total
     - 174.2
     - 175.2
     - 179.6
     - 177.0
     - 171.8

The receiver reads 158 to 174 nA at the trimmed codes 8 to 10 over the five corners (noise bench, extracted input core), against the 250 nA limit, and 201 to 219 nA before the cascode and the higher RF. The later stages' noise is referred through Z_T, so the splitter and the offset loop fell most. The levels run also checks that the kit's rppd and rhigh give 4kTR in .noise: the ratio of simulated to expected density is 1.000 for both at every corner.

Offset loop noise and correction range
--------------------------------------

The error amplifier drives the correction pair in the splitter. The pair carries the loop's action up to its crossover, near 0.1 to 0.2 MHz, and the amplifier's noise reached the splitter's loads through it at full bandwidth. An rhigh of 37 um (about 100 kOhm) and a 1 pF MIM to vdd sit between each amplifier output and its correction gate, so the mirror's noise is cut above about 1 MHz. The table gives each device's share in two bands.

.. list-table:: Offset-loop noise by device, input-referred nA rms below / above 1 MHz, code 8 (make levels, schematic)
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Amplifier load M3, M4, each
     - 23.8 / 11.5
     - 18.2 / 7.9
     - 22.9 / 13.8
     - 26.7 / 16.2
     - 24.0 / 10.5
   * - Correction pair M7, M8, each
     - 1.0 / 18.3
     - 1.1 / 18.2
     - 0.9 / 17.0
     - 1.0 / 17.8
     - 1.1 / 18.6
   * - Amplifier input pair M1, M2, each
     - 13.5 / 6.9
     - 9.9 / 4.6
     - 13.3 / 8.3
     - 15.6 / 9.7
     - 13.2 / 6.1
   * - Filter resistors, each
     - 8.6 / 0.6
     - 6.7 / 0.3
     - 8.3 / 0.9
     - 9.4 / 1.1
     - 8.2 / 0.4
   * - Low-pass resistors, each
     - 6.8 / 4.7
     - 6.5 / 4.3
     - 5.9 / 4.8
     - 6.4 / 5.1
     - 6.9 / 4.4
   * - Loop in all
     - 41.7 / 32.8
     - 32.2 / 29.4
     - 40.1 / 33.7
     - 46.7 / 37.4
     - 41.6 / 32.0

Below 1 MHz the amplifier's own noise appears at the output as it would at its input, because the loop holds the filtered outputs to it, so only the input pair's area and the mirror's flicker noise reduce it. The input pair is 24 um by 2 um (6 fingers), 1.5 times the area of the former 16 um pair, which lowers its flicker noise and offset and raises its gm against the mirror's. A wider pair would do more for both, but the pair's gate sits at the outputs' common mode (0.94 to 1.05 V) and the mirror nodes one PMOS gate voltage below vdd, and a wider pair has a lower gate-source voltage, so its tail rises and its vds falls. At 64 um by 2 um the pair kept only 0.12 to 0.2 V of vds, the amplifier's gain (gm1/(gds2 + gds4)) fell to about 6 at ss_hot and the loop's DC gain to 7.1 there (Sensitivity, below). Above 1 MHz the low-pass leaves the correction pair's own drain noise as the largest term.

The correction device M7, on the amplifier's high-impedance output, carries the loop's action, and M8 on the diode side is nearly a fixed current. An offset of the sign that turns M7 off is corrected only while M7 conducts. The pair carries twice the amplifier's load (100 uA a device) so that this range reaches about -25 mV at the splitter output, against -13 mV with a 1:1 mirror. The splitter's offset is about 6.5 mV sigma at its output by calculation, so the range holds about 4 sigma of the weak sign at tt and 3.5 sigma at ss_cold.

.. list-table:: Residual output offset (mV) against an offset placed at the splitter output, code 8 (make levels, schematic)
   :header-rows: 1

   * - Placed offset (mV)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - -40
     - 33.36
     - 30.42
     - 50.56
     - 39.14
     - 23.09
   * - -30
     - 9.29
     - 9.62
     - 22.91
     - 12.02
     - 7.70
   * - -20
     - 3.85
     - 4.93
     - 4.46
     - 3.56
     - 3.96
   * - -10
     - 1.68
     - 2.36
     - 1.77
     - 1.45
     - 1.77
   * - 10
     - -1.66
     - -2.70
     - -1.70
     - -1.20
     - -1.70
   * - 20
     - -3.59
     - -6.02
     - -3.75
     - -2.31
     - -3.56
   * - 30
     - -6.02
     - -10.05
     - -6.46
     - -3.44
     - -5.75
   * - 40
     - -9.11
     - -14.86
     - -9.96
     - -4.71
     - -8.43

The offset row held 4.8 mV at 3 sigma over 30 samples (offset bench, tt, commit b5cddb3), against 4.2 mV before the cascode, because the gain cells' lower gain lowered the loop's DC gain. The loop's DC gain is 12.5 to 31 (offset_loop bench). With the lower loop gain and 2 MOhm filter resistors, the outputs had not settled 22 us after enable at ss_cold_wcs and took 20.7 us at fs_hot (crossings), so the filter resistors were halved to 1 MOhm and the filter pole doubled to about 8 kHz. The phase margin is 67 to 85 degrees and the low cutoff 96 to 249 kHz (offset_loop and ac benches), and the transimpedance rises by 0.8 to 2.0 dB at 0.35 to 0.63 MHz (Baseline wander, below).

Baseline wander
---------------

Below its crossover the offset loop lifts the transimpedance where its gain is near 0.3 at about -130 degrees. At the trimmed codes the rise over the 20 MHz level is 1.34 dB at 0.45 MHz at tt, 0.77 dB at 0.35 MHz at ss_hot, 1.58 dB at 0.60 MHz at ss_cold, 2.02 dB at 0.63 MHz at ff_cold and 1.19 dB at 0.38 MHz at ff_hot (ac bench of the run that the README quotes), against 0.9 to 1.6 dB in the landed receiver. The rise follows the loop's crossover, which the 1 MOhm filter doubled for the start-up row at the crossings, so it was not reduced.

The wander sweep (sweeps/wander.toml, ``make wander``) runs at tt and at ff_cold, the corner with the most low-frequency peaking, with code 8. It sends the function bench's PRBS7 at 20 uApp, a run of 72 ones, 24 pattern periods, a run of 72 zeros and 8 periods, and samples every bit at the best phase of the eye. The droop is the largest fall toward the threshold within a run, counted from the furthest level reached earlier in that run, because the first bit after an edge is sampled about 3.5 mV short of its settled level. The eye centre is the middle between the mean one and the mean zero over one pattern period, and the shift after a run is its largest change against the period ahead of the run. The runs are 24 periods apart because the eye centre keeps moving for 0.3 to 0.45 us after a run and takes 2 to 3 us to return.

.. list-table:: Baseline wander at code 8 (wander sweep, input core extracted)
   :header-rows: 1

   * - Receiver, corner
     - Droop, ones / zeros (mV)
     - Eye-centre shift after, ones / zeros (mV)
     - Bits in error
   * - landed, tt
     - 3.05 / 3.61
     - 5.11 / 5.13
     - 0 of 4449
   * - landed, ff_cold
     - 4.98 / 5.26
     - 8.62 / 8.48
     - 0 of 4449
   * - present, tt
     - 6.01 / 6.00
     - 4.56 / 4.51
     - 0 of 4449
   * - present, ff_cold
     - 6.05 / 5.77
     - 8.54 / 8.52
     - 0 of 4449

The present receiver's runs droop by about 6 mV, against a half-eye of 67 to 71 mV over the whole record, and the largest shift after a run, 8.5 mV at ff_cold, is about 12% of it. No bit is in error at either corner. The present figures are from ``make wander`` on commit b5cddb3, and the landed ones from the same sweep on the landed receiver.

TIA loop stability
------------------

The tia_loop bench breaks the loop between the inverter's output and the trim array. The inverter's output resistance (1/G_ds, about 850 Ohm with the cascode) is not small against RF, so a voltage injection alone leaves out RF's loading of vtia. The bench holds two copies of the core, one with a voltage injection (Tv = -v_return / v_forward) and one with a current injection at the same point (Ti = -i_return / i_forward), and forms T = (Tv Ti - 1)/(Tv + Ti + 2). Below 100 MHz the two readings agree. Above it they part, and the voltage injection alone reads about 55 degrees more margin at code 0 than the double injection. A third copy gives the TIA's closed-loop response to the photocurrent, for its peaking.

The loop gain is

    T(s) = A(s) beta(s),   A(s) = -(G_m - s C_gd) / (G_o + s C_o),   beta(s) = (1 + s RF C_f) / (1 + s RF (C_T + C_f))

with G_o = G_ds + 1/RF the conductance at vtia, C_o its capacitance, C_gd the overlap of M1 and M3 from in to vtia and C_T the capacitance at the input. M2's current reaches vtia through the cascode node d2, whose pole gm4/C_d2 is near 9 GHz (gm4 about 20 mS, C_d2 about 350 fF with M2's drain, M4's source and 73 fF of wiring). A fit of T(s) at ss_cold, code 0, on the extracted cells of the landed design gives T0 = 25.8, an input pole at 57 MHz (C_T with C_gd multiplied by the gain), a pole-zero pair at 354 and 415 MHz that the trim array's units make with the capacitance of their switches, and an output pole at 1.1 GHz. The loop crosses unity near 1 GHz at -132.8 degrees, so the margin was 48.8 degrees, with 2.2 dB of peaking.

The cascode raised A from 11.9 to 17.9 at tt and took M2's 68 fF of gate-drain overlap off C_f, so the loop crosses higher and has lost the zero that C_f gave it. The cascode node itself is not the cause: 10 fF more on d2 moved the margin by under 0.1 degree. Each lever was run on the extracted core at ss_cold:

.. list-table:: Levers of the TIA loop at ss_cold (copies of the tia_loop bench's deck at 20 points a decade and codes 0, 8 and 15, on the extracted core of commit 0998bac with each change made in its netlist; TIA bandwidths from the deck's closed-loop copy, ss_hot where named)
   :header-rows: 1

   * - Change
     - Margin at code 0 (deg)
     - Effect elsewhere
   * - Landed design
     - 48.8
     - 53.5 at code 8, 61.4 at code 15, TIA bandwidth 1.03 GHz at code 15
   * - 10 fF more on vtia, 50 fF more on in, 10 fF more on d2
     - 48.6, 48.7, 48.8
     - none that matters, so C_o, C_T and the cascode pole are not the binding terms alone
   * - The trim array replaced by an ideal 700 Ohm resistor
     - 58.1
     - the array's parasitics cost 9 degrees at code 0; at code 15 an ideal resistor gives 1.35 GHz where the array gives 0.85 GHz (ss_hot)
   * - The ideal resistor with 300 fF on vtia, directly and through 1 kOhm
     - 47.6, 64.1
     - capacitance on vtia behind a resistance helps, directly on vtia it costs
   * - M4 at half its width
     - 50.5
     - T0 falls from 25.5 to 23.1
   * - Every unit's switch at the input end
     - 62.3
     - TIA bandwidth at code 13 falls from 0.94 to 0.76 GHz at ss_hot, because fifteen open switches load the input
   * - The select lines held by 10 pF, or fed through 100 kOhm
     - 40.4, 44.9
     - the switches' gate capacitance, half floating, already acts as a snubber on vtia
   * - A fixed C_f of 10, 20 and 30 fF across RF
     - 51.1, 53.4, 55.6
     - TIA bandwidth at code 15 falls from 1.03 to 0.89 and 0.79 GHz (20 and 30 fF)
   * - 16 fF across RF switched in while bit 3 is low, switch at the input end (kept)
     - 56.3
     - 54.3 at code 8, the worst code, 62.4 at code 15, TIA bandwidth at code 15 unchanged
   * - The same with a 26 fF MIM and the switch at the output end
     - 54.6
     - 59.2 with the switch at the input end: the switch's junctions on vtia cost 4.6 degrees

A capacitor across RF puts a zero at 1/(2 pi RF C_f) into beta(s), and the zero is worth most where RF is lowest. The codes 0 to 7 have bit 3 low and RF at most 1.3 times its code-0 value, so the trim array holds C1 (a 3 um MIM, 16 fF) from out to a node cf and a switch like a unit's from cf to in, closed while bit 3 is low. The switch sits at the input end, where its junctions add to C_T instead of loading vtia, and C1's bottom plate is on cf. At the codes 8 to 15, where the bandwidth is scarce, C1 hangs on in through the open switch and the 4.3 fF of its strips, about 3 fF in series.

Three attempts were recorded against the margin's budget of 52 degrees at every code and corner and 50 degrees at the crossings: a fixed C_f (20 fF gives 53.4 degrees at code 0 but costs 14% of the TIA's bandwidth at code 15, where the bandwidth over the trim spread binds), the switches of every unit at the input end (62.3 degrees, but 19% of the TIA's bandwidth at code 13), and the C_f switched with bit 3, which was kept. The worst margin over the 16 codes is now at code 8, the lowest code without C1. The figures of the kept design at the five corners are in the README's results, and those at the crossings in doc/crossings.rst.

Python model
------------

receiver/model.py holds the receiver as a cascade of its blocks, each a gain with its poles and a noise density, and the offset loop as a feedback path around the last three stages. The bench ``model`` of signoff/rx.toml (receiver/model_bench.py) trims the corner on the tester as the other after-trim benches do, runs each block at that corner and code with its real neighbours as load (decks in benches/model), fits the block's equation to the run and only then predicts the receiver. The block runs take their DC input levels from an operating point of the whole receiver in the same bench, and nothing else of the whole receiver's runs enters the model. The same bench runs a .noise of the whole transistor receiver at the same code for the comparison. The figures in this section are from the run of ``signoff run signoff/rx.toml`` that the datasheet quotes (the input core and bias cell extracted).

.. list-table:: Blocks of the model
   :header-rows: 1

   * - Block
     - Transfer
     - Noise density
     - Block run
   * - TIA with its trim array on the photodiode
     - Z_T(f) = z0 (z_low/z0 + jf/f_gate) / (1 + jf/f_gate) / (1 + jf/(Q f_n) - (f/f_n)^2) / (1 + jf/f_cascode)
     - input current: white + flicker/f + (bias_flicker/f + gate) / (1 + (f/f_gate)^2) + capacitive f^2
     - tia.cir, loaded by the splitter and gain cell 1, correction gates at the receiver's levels
   * - phase splitter
     - A_s(f) = a0 jf/f_c / (1 + jf/f_c) / (1 + jf/f_p)
     - output voltage: (white + flicker/f + bias / (1 + (f/f_c)^2)) / |1 + jf/f_p|^2
     - splitter.cir, driven at vtia, loaded by gain cell 1
   * - correction input of the splitter
     - A_c = a0, flat to 1 MHz
     -
     - splitter.cir, driven at the correction gates
   * - gain cells 1 and 2
     - A(f) = a0 / (1 + jf/f_p)
     - output voltage: (white + flicker/f) / |1 + jf/f_p|^2
     - gain_cell.cir, loaded by gain cell 2, or by the CDR and the offset filter
   * - offset filter and error amplifier
     - L(f) = a0 / (1 + jf/f_filter) / (1 + jf/f_amplifier)
     - at the correction gates: (white + flicker/f) / |1 + jf/f_amplifier|^2 + filter |L(f)/a0|^2
     - offset_loop.cir, driven at the outputs, loaded by the splitter's correction pair

The TIA's terms follow equations 1 to 3 of the reference article as extended in the noise section above: the white term holds 4kT/RF and the inverter's S_v/RF^2, the capacitive term is S_v (2 pi C_T)^2, and below f_gate M2's gate follows vbp, so the bias line's flicker noise and R_G's thermal noise reach the drain through R_G with that corner. The splitter's bias term is the noise of R_b and R_ref, which the coupling capacitors short above f_c. The receiver is then

    H(f) = Z_T A_s A_1 A_2 / (1 + T),   T = -L A_c A_1 A_2

with T positive at DC, and each block's noise reaches the output through the stages that follow it and 1/(1 + T). The transfers are fitted in log magnitude and phase (Levenberg-Marquardt), and the densities by non-negative least squares in relative error, over 1 kHz to 1 GHz (the loop's density to 30 MHz, above which it is a floor under 1 nV/sqrt(Hz) that no shape holds and that adds under 1% at the output). Every transfer fit has an rms log error of 0.025 or less and every density fit 0.046 or less at the five corners. The TIA's transfer holds the second-order pair of the inverter loop and the pole of the cascode node d2, through which M2's current reaches vtia, and is fitted up to 10 GHz, where that pole shows. The model's figures are the fitted parameters' only, with no constant tuned to the receiver's run.

.. list-table:: Fitted blocks at tt, code 10 (model bench, every cell extracted, .ci/run on da3649b)
   :header-rows: 1

   * - Block
     - Parameters
   * - TIA
     - z0 = -1192 Ohm, z_low = -1148 Ohm, f_gate = 0.18 MHz, f_n = 1.04 GHz, Q = 0.82, f_cascode = 25.5 GHz, white 3.9 pA/sqrt(Hz), capacitive term 5.7 pA/sqrt(Hz) at 1 GHz
   * - splitter
     - a0 = -1.91, f_c = 62.4 kHz, f_p = 1.66 GHz, white 5.0 nV/sqrt(Hz) at the output
   * - correction input
     - a0 = -0.42
   * - gain cells
     - a0 = 1.87 and 1.88, f_p = 1.96 and 2.25 GHz, white 3.6 nV/sqrt(Hz) at the output
   * - offset loop
     - a0 = 14.0, f_filter = 7.8 kHz, f_amplifier = 0.53 MHz, so T0 = 20.8

The fitted f_cascode stands for every pole of the TIA above its second-order pair, the cascode node's among them, and lies at 25.5 GHz at tt, where it takes about 2 degrees at 1 GHz. With it the TIA is fitted up to 10 GHz instead of 5 GHz, and the model's bandwidth reads within 1.6% of the transistors' at every corner. The fit alone was not run without the pole on these cells, so the share of each change is not separated.

.. list-table:: Model against the transistors at the trimmed code (model bench; transistor figures from the same bench's .noise and ac runs and from the eye bench of the same run)
   :header-rows: 1

   * - Corner
     - Code
     - Noise, model / transistors (nA)
     - Error (%)
     - Gain at 20 MHz (dBOhm)
     - Bandwidth (MHz)
     - Low cutoff (kHz)
     - Eye height at 20 uApp (mV)
   * - tt
     - 10
     - 166.5 / 164.3
     - 1.37
     - 78.08 / 78.01
     - 869.1 / 856.4
     - 150.0 / 147.1
     - 159.9 / 155.8
   * - ss_hot
     - 10
     - 169.2 / 167.0
     - 1.30
     - 78.27 / 78.20
     - 767.8 / 755.7
     - 97.6 / 95.8
     - 162.8 / 157.7
   * - ss_cold
     - 8
     - 180.7 / 180.0
     - 0.40
     - 78.21 / 78.10
     - 993.0 / 985.6
     - 221.2 / 215.7
     - 162.1 / 158.6
   * - ff_cold
     - 8
     - 177.3 / 176.6
     - 0.43
     - 78.25 / 78.13
     - 1026.0 / 1023.9
     - 253.9 / 247.7
     - 162.8 / 159.0
   * - ff_hot
     - 9
     - 170.6 / 169.3
     - 0.80
     - 78.05 / 77.95
     - 792.3 / 784.2
     - 121.2 / 118.5
     - 159.3 / 154.2

The model's gain is within 0.1 dB of the transistors' and its noise 0.4 to 1.4% above. Its bandwidth is 0.2 to 1.6% above the transistors' (row model_bandwidth), where it read 4 to 7% above before its TIA carried the cascode node's pole. The eye height is 3 to 5 mV (2 to 3%) above the eye bench's, and the eye width is the same (0.99 to 1.00 UI). These figures are from .ci/run on a clean clone of da3649b, every cell extracted.

.. list-table:: Input-referred noise to 1 GHz by block (model bench, nA rms)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - TIA with RF
     - 141.0
     - 145.0
     - 152.6
     - 146.6
     - 143.2
   * - splitter with R_b, R_ref and its share of the bias
     - 73.2
     - 75.2
     - 80.5
     - 80.1
     - 76.8
   * - offset loop
     - 40.2
     - 30.8
     - 44.9
     - 52.0
     - 41.3
   * - gain cell 1
     - 25.8
     - 27.4
     - 26.4
     - 25.8
     - 27.6
   * - gain cell 2
     - 14.2
     - 15.7
     - 13.4
     - 13.0
     - 15.6

The model's breakdown counts the bias cell's noise with the block that it reaches in each block run, so it differs from the levels run's breakdown by device group at code 8.

The planted fault offset_filter_res enters the offset filter's resistors at a tenth of their length in the schematic and in the drawn cell alike. In a patched copy with every cell extracted, the model bench gave a low cutoff of 911.8 kHz at ff_cold against 903.0 kHz from the whole receiver's ac run in the same bench (about 248 kHz clean), so the model follows the fault through the loop's fitted f_filter. The fault is caught by the offset loop's margin, which the same copy put at 28.5 degrees at ff_cold and 37.2 at tt (signoff sim), and whose bench is the shortest that sees it. The former fault, a tenth of the filter's MIM length in the schematic alone, no longer reached a bench once the filter was drawn (Design failures).

Sensitivity
~~~~~~~~~~~

The model predicts the PRBS7 response by FFT over one period of the pattern, with the bench's 125 ps edges, and reads its eye with the eye bench's own alignment and eye measurement. For the bit error ratio it takes each of the 127 bits at the best phase of the eye, the output noise integrated from 1 kHz to 10 GHz as a Gaussian sigma, and the residual offset at 3 sigma as an error of the decision threshold, which takes margin from one symbol and gives it to the other. The ratio is the mean over the bits, and the sensitivity is the amplitude where it reaches 1e-12 (Q = 7.03).

The residual offset in the model is the error amplifier's input offset, from the kit's mismatch coefficients (sg13_lv threshold 3.9 and 2.2 mV um, current factor 0.5% and 0.33% um) over its devices' areas with M1 and M3's gm from the block run, and the open-loop offset of the splitter and gain-cell pairs divided by 1 + T0.

For the worst bit the sensitivity is

    S = (2 Q sigma_out + 2 e_th) / (Z_mid (1 - k_isi))

where sigma_out is the output noise that the decision sees, e_th the residual offset at 3 sigma, Z_mid the mid-band transimpedance and k_isi the share of the worst bit's level lost to intersymbol interference. The model's mean over the bits reads 1 to 2% below this worst-bit form. The table gives each term at the worst corner of the landed receiver and of the present one.

.. list-table:: Sensitivity budget at the worst corner (model bench)
   :header-rows: 1

   * - Term
     - Landed receiver, ss_cold, code 4
     - Present receiver, ss_cold, code 8
   * - Output noise to 10 GHz, sigma_out (mV rms)
     - 2.26
     - 1.66
   * - sigma_out over Z_mid (nA)
     - 272
     - 205
   * - 2 Q sigma_out / Z_mid (uApp)
     - 3.83
     - 2.88
   * - Residual offset e_th, 3 sigma (mV)
     - 4.19
     - 3.91
   * - 2 e_th / Z_mid (uApp)
     - 1.01
     - 0.96
   * - Worst bit's loss to intersymbol interference
     - 1.4%
     - 1.4%
   * - Sensitivity, model's mean over the bits (uApp)
     - 4.83
     - 3.80
   * - Sensitivity without the offset (uApp)
     - 3.84
     - 2.84

Four levers were weighed against this budget.

- Residual offset. The loop holds the filtered outputs at the amplifier's own offset, and divides the chain's by 1 + T0, so e_th = 3 (sigma_amp^2 (T0/(1 + T0))^2 + sigma_chain^2/(1 + T0)^2)^(1/2), with sigma_amp^2 = 2 sigma_vt1^2 + 2 (gm3/gm1)^2 sigma_vt3^2. The landed amplifier's pair (16 um by 2 um) ran at a lower gm than its PMOS mirror (gm3/gm1 = 1.77), so the mirror's threshold mismatch counted 1.77 times. A wider pair lowers both terms, but the pair sits between the outputs' common mode (0.90 to 1.05 V) and the mirror's gate voltage (vdd less 0.44 V), and a wider pair has a lower gate-source voltage, so its tail rises and its vds falls to 0.15 to 0.2 V, where its output conductance sets the amplifier's gain (gm1/(gds2 + gds4), 8 to 23). The cost is loop gain, and with it the chain's share.
- Noise above 1 GHz. The decision integrates the output noise to 10 GHz. In the landed receiver 34% of sigma_out^2 lay above 1 GHz at tt: the TIA's capacitive term S_v (2 pi f C_T)^2 and the later stages' white noise through poles at 1.6 to 4.5 GHz. A pole near 1.3 to 2.5 GHz at the last stages removes most of it. The cost is bandwidth at ss_hot, where the 600 MHz row binds.
- RF. The TIA's own 4kT/RF and every later stage's noise referred through Z_T (about 0.9 RF) fall as RF rises, but the TIA's time constant RF (C_T/(1 + A) + C_f) rises with it. In the landed TIA C_f was 105 fF, of which 68 fF was M2's gate-drain overlap reaching the input through C_p, so RF could not rise without losing the bandwidth row at ss_hot. A cascode on M2 moves that overlap to the cascode node. The cost is M2's headroom at 1.14 V and a second pole in the TIA loop, which lowers its margin at code 0.
- Splitter, R_b and R_ref, bias cell. These are drawn cells whose noise (the noise tables above) falls with the input-referred weight 1/Z_T when RF rises. They were not changed.

Three changes were made and run, each a commit with the model bench at the five corners and the locked rows at the corners that bind them (transistor figures on the extracted input core, except where noted).

.. list-table:: Attempts at the stretch row (model bench sensitivity in uApp at tt, ss_hot, ss_cold, ff_cold, ff_hot)
   :header-rows: 1

   * - Attempt
     - Change
     - Sensitivity
     - Rows at the corners that bind them
     - Kept
   * - Landed receiver
     -
     - 4.51, 4.53, 4.83, 4.77, 4.62
     - offset 4.2 mV (tt), bandwidth 706.2 MHz (ss_hot), start-up 12.7 us (ss_hot)
     -
   * - 1a
     - error amplifier pair 64 um by 2 um, filter resistors at twice the length to hold the loop's crossover
     - 4.10, 4.31, 4.44, 4.34, 4.21
     - start-up after enable 21.3 us at ss_hot, over the 20 us limit; bandwidth 698.7 MHz at ss_hot, because the kit's model puts half of the longer rhigh's body capacitance on each output
     - no
   * - 1
     - error amplifier pair 64 um by 2 um, filter unchanged
     - 4.09, 4.30, 4.42, 4.32, 4.20
     - offset 3.07 mV (tt, 30 samples), offset-loop margin 71.3 to 84.7 degrees, start-up 16.4 us (ss_hot), bandwidth 706.3 MHz (ss_hot), low cutoff 214.6 kHz (ff_cold)
     - yes, narrowed to 24 um in attempt 3
   * - 2
     - two turned-over 28 fF MIMs across each gain cell's outputs, poles from 3.5 and 4.5 GHz to 2.4 and 2.8 GHz
     - 3.87, 4.07, 4.20, 4.11, 3.97
     - bandwidth 648.9 MHz (ss_hot) and 661.7 MHz (ff_hot), eye 151.3 mV (ff_hot), no bit in error (tt)
     - yes, enlarged in attempt 3
   * - 3
     - cascoded TIA, RF 1.135 times the landed array, gain-cell loads 180 Ohm, band-limit MIMs 125 fF, error amplifier pair 24 um by 2 um, and after the crossings offset filter resistors of 1 MOhm
     - 3.45, 3.59, 3.80, 3.70, 3.45
     - every row of rx.toml at the five corners (.ci/run on a clean clone of b5cddb3, input core extracted): bandwidth 682.7 MHz (ss_hot), TIA margin 48.8 degrees (ss_cold), noise 174.4 nA (ss_cold), offset 4.8 mV (tt), offset-loop margin 66.7 degrees (ff_cold), start-up 12.8 us (ss_hot)
     - yes

Attempt 1 took 0.4 uApp from the worst corner through the offset and the loop's low-frequency noise. The bias shift of its wider pair is what limits it: at 128 um by 4 um the pair's vds fell to 0.15 V at ss_hot, the amplifier's gain to 8.3 and the loop's DC gain to 15.7, so that size was not kept. Attempt 2 cut the noise above 1 GHz for 57 MHz of bandwidth at ss_hot, which left no bandwidth to centre the trim span (Gain over process and trim yield). Attempt 3 is the architecture change. The cascode gave the TIA about 40% more bandwidth at the same RF (block run at tt), and that bandwidth paid for RF 1.135 times the landed array's, for four codes of centring of the trim span, and for a band limit near 1.5 GHz in each gain cell. On the way, gain-cell loads of 180 Ohm raised the outputs' common mode by 40 mV and starved the 64 um error amplifier pair (loop gain 7.1 and offset 6.6 mV at ss_hot, sensitivity 3.98 uApp there, schematic TIA), so the pair was narrowed to 24 um.

The stretch row is not met. The best figure is 3.80 uApp at ss_cold (.ci/run on a clean clone of b5cddb3, model, input core extracted), and 2.84 uApp without the offset. The budget above shows what remains. The offset's 0.96 uApp is mostly the chain's: the splitter pair (36 um by 0.13 um, 1.8 mV threshold sigma) gives 22.5 mV sigma at the output, divided by 1 + T0 with T0 = 24 at ss_cold. A larger splitter pair or a loop gain of 60 would halve that term, but the splitter is drawn and the amplifier's gain is held near 15 by its headroom. With today's offset the row needs sigma_out near 1.2 mV at ss_cold, where it is 1.66 mV, which is half of the noise power. RF could rise further only with less C_T or more A, since the TIA's margin at code 0 is 48.8 degrees against 45. The three attempts and this analysis are the record that the specification asks for before a stretch row is declared out of reach. The locked row now carries them as out of reach.

With every leaf drawn and the gain cells' band limit cut from 9 um to 6 um MIMs to hold the bandwidth over the trim spread (Bandwidth over the trim spread, below), the sensitivity reads 3.53, 3.70, 3.86, 3.78 and 3.55 uApp at tt, ss_hot, ss_cold, ff_cold and ff_hot, and 2.62 to 3.01 uApp without the offset (.ci/run on a clean clone of da3649b, model, every cell extracted). The residual offset in the model fell to 3.2 to 4.5 mV at 3 sigma, and the noise that the decision sees rose with the wider band (from 2.84 to 2.99 uApp without the offset at ss_cold). The TIA's margin, now 54.7 degrees at the worst code and corner, leaves room for a higher RF, which was not tried.

Gain over process and trim yield
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model samples the kit's process spread of the rppd and rhigh sheets (3.3% and 8.33% at one sigma, from the kit's statistical library) and of the transistors. Each stage's gain is gm R_L, with gm following the constant-gm core's conductance, 73% rppd and 27% rhigh (the bias cell's R2 and R5), and R_L the rppd sheet. The TIA's gain follows RF. A transistor sample at z sigma moves each block's 20 MHz gain log-linearly toward its gain at the kit's ss or ff corner, placed at 3 sigma as the kit's resistor corners are, from block runs at those corners. These move each block by under 2%, because the core tracks the transistors.

Mismatch is taken from the kit's own mismatch libraries. At tt the model bench runs the whole receiver's 20 MHz gain at code 8 and the tester condition without mismatch and over 40 seeds of the MOS and resistor mismatch sections, then over 16 of the same seeds with mismatch switched off (mm_ok = 0) in every device outside the bias cell. Over seeds 1 to 40 mismatch moves the untrimmed gain by +0.15 dB on average with 0.53 dB sigma, and over seeds 1 to 16 the bias core holds 99% of the variance, 0.60 dB against 0.07 dB for the rest of the receiver (``signoff sim signoff/rx.toml model --corner tt`` on 6d90d2f, every cell extracted). The 40-seed sigma reads low: the same measurement over seeds 1 to 120 gives +0.10 dB and 0.71 dB, which misses the 0.55 dB of the row mismatch_sigma (the same run with the bench's 40 seeds raised to 120, a change not committed). The schematic bias cell gives about twice the sigma, because the kit draws one length mismatch per instance and the extracted core has one instance per finger. Each of 20000 process samples takes a mismatch draw of that size, is trimmed by the shipped procedure with the model's gain at code 8 as the tester's reading, and counts toward the yield if the procedure accepts it and it lands within 1.5 dB of 78 dBOhm. The project's row trim_yield asks for 99.9% at tt.

The landed receiver's untrimmed gain was centred 1.2 dB above 78 dBOhm at code 8, so that the corners trimmed to codes 4 to 6, where RF is low and the bandwidth high. With mismatch its yield was 95.5%, every loss a part that needed more correction than code 0 gives. The trim span about code 8 is -2.7 to +3.3 dB, and a shift of the centre bought more yield than a better matched core (records.py --yield-grid on that run: 99.86% with the centre 1.25 dB lower, 97.1% with the core's sigma halved). The array's resistors were scaled so that the centre sits near 77.5 dBOhm and the corners trim to codes 8 to 10. That alone cost 90 MHz at tt and left ss_hot and ff_hot at 595 and 587 MHz, because the units that are open at the higher codes add feedback capacitance, and it was kept only with the cascoded TIA (Sensitivity, attempt 3).

At tt, 20000 samples give 77.49 dBOhm mean and 0.94 dB sigma at code 8 before trim with mismatch, 0.05% of the parts rejected and a trim yield of 99.95% (model bench on 40 seeds, the run above). That yield takes the 40-seed sigma, so it is an estimate and not a bound. With the 120-seed sigma the same bench gives 1.06 dB sigma before trim, 0.23% of the parts rejected and a yield of 99.77%, under the 99.9% of the row trim_yield. Over the process alone (``make records``, doc/model_records.txt) the gain at code 8 has 77.31 dBOhm mean and 0.79 dB sigma, and after trim 78.03 dBOhm mean and 0.13 dB sigma, between 77.73 and 78.38 dBOhm. Mismatch of the trim array's own steps and of the capacitors is not in the model.

Bandwidth over the trim spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth row is read at the code that the nominal part of each corner picks, but mismatch moves a part's untrimmed gain by 0.53 dB at one sigma over the model bench's 40 seeds at tt and by 0.71 dB over 120 (Gain over process and trim yield), and the trim sends a part that lies low to a higher code. The TIA's time constant RF (C_T/(1 + A) + C_f) grows with RF, and each unit that is open at a high code adds its mid node's 5 fF of coupling to out in series with its rppd, so the receiver loses about 6% of its bandwidth per code above code 11. The project row bandwidth_trim_spread reads the bandwidth at every code from the one that a part 3 sigma high picks to the one that a part 3 sigma low picks. The ac bench takes the span from its own tester readings with one sigma of 0.55 dB (receiver/trim.py, GAIN_SIGMA_DB), which the row mismatch_sigma holds on 40 seeds but which is below the design's 0.71 dB, so a part 3 sigma low may trim one code higher than the span shows. At ss_hot one sigma of 0.71 dB takes the span to codes 5 to 15, and code 15 reads 572.3 MHz (``signoff sim signoff/rx.toml ac --corner ss_hot`` on 6d90d2f with GAIN_SIGMA_DB at 0.71 dB, a change not committed, every cell extracted), under the 600 MHz of the row bandwidth_trim_spread. The specification's bandwidth row is read at the nominal part's code and holds. The model bench prints the same span at each corner.

The lever was the band limit in the gain cells. Their MIMs were sized as 125 fF each way on the schematic's 10 fF estimate of output wiring, and the drawn cell carries 50 fF on each output (mostly the pair's drain strips against the tail) and 8 fF between them. With the drawn gain cells and 9 um MIMs the receiver read 628.4 MHz at ss_hot, code 10, against 682.7 MHz with the schematic gain cells. At 7 um (79 fF) the span at ss_hot ran from code 6 to code 14 with 583.6 MHz at code 14. At 6 um (59 fF) it reads 619.5 MHz there, 659.6 MHz at code 13 and 755.7 MHz at code 10 (ac bench, ss_hot, every cell extracted, .ci/run on da3649b). The 9 um and 7 um figures are from ``signoff sim signoff/rx.toml ac --corner ss_hot`` on those sizes, every cell extracted. The cost is noise above 1 GHz, which the stretch row of sensitivity sees. Less coupling from the units' mid nodes to out would buy the same bandwidth in the array instead, and was not tried.

Two-lane receiver
-----------------

receiver2 (spice/receiver2.spice) holds one bias core, one trim word and two lanes, each lane the single receiver's chain of drawn cells (input core, two gain cells, offset loop) with its own bias leg, enable and supply pads. The core takes its supply from lane a's pads. Its figures below are from ``signoff run signoff/rx2.toml`` in the .ci/run on a clean clone of commit 1fe297b, with every lane cell extracted and the two new bias leaves, bias_core and bias_leg, simulated from their schematics, since they are not drawn yet.

Current-sent bias
~~~~~~~~~~~~~~~~~

bias_core is the single receiver's constant-gm core, its start-up and iref input, with the enable replaced by a static NOR of en_a and en_b and an inverter, so the core runs while either lane is enabled and a change of one enable cannot glitch it. It sends each lane four currents and no voltage line: the tail reference (432 uA at tt, from a PMOS at 4/3 of the core's mirror), the splitter reference (54 uA), the sink that sets vc (54 uA) and a copy of iref (50 uA). bias_leg builds the lane's lines from them on the lane's own supply: vbn from four tail units' width at the tail units' current density, with its drain held one pair VGS below vc as in the single receiver, vbp from the TIA replica, vb from R3 and its diode, and vbi from the error amplifier's tail unit as a diode. A lane's enable opens PMOS switches in its four lines, so the core's sources run into their rails and carry nothing, and clamps its own lines off. Enabling or disabling a lane therefore touches no line of the other. The NMOS switch first used for the tail reference lost its overdrive to the body effect at ss_cold (design failures, Lane gain 4.8 dB low at ss_cold).

In the leg, vbn reaches the tails through R2 (rhigh, 20 um by 0.5 um) into C1 (a 30 um MIM) and the lane's 2 pF of tail gates, a time constant of about 0.18 us. The tails' currents follow vbn above their threshold, and the TIA's follows through the replica and its own gate filter, so a lane's 8 mA rise over about 1.6 us (10 to 90% at tt) and fall over about 0.3 us, which the package's 1 nH wires turn into microvolts.

Each leg has its own start-up window. M18 (w = 0.5 um, l = 7.5 um), on the replica's gate, charges C2 (35 um MIM) from the moment the lane's currents arrive, and the window closes when C2 crosses the first inverter, about 5 us after the lane's enable at tt, past the ramp. C2 is held discharged while the lane is off, so each enable starts its own window and no enable reaches the other lane's window switches. The single receiver's 1.5 us window closed here before lane b's TIA had settled (design failures, Lane b unsettled long after its enable).

Supply and crosstalk
~~~~~~~~~~~~~~~~~~~~

Every two-lane bench feeds each supply pad through a bond wire of 1 nH and 0.2 Ohm, each wire coupled by 0.3 nH to its neighbour in the pad order vdd_a, vss_a, vdd_b, vss_b, with 0.5 pF on each vdd pad and 50 Ohm of substrate, estimated, between the lanes' ties (benches/fixture2.sp). A lane's supply loop is L = 2 (1 nH - 0.3 nH) = 1.4 nH. Each lane carries C_d = 200 pF of MIM decoupling in series with R_d = 2.0 Ohm of rsil, near sqrt(L/C_d) = 2.6 Ohm, which damps the loop's resonance at 1/(2 pi sqrt(L C_d)) = 300 MHz.

The aggressor's photocurrent i_a and its TIA's PMOS current, which swings about 1.1 i_a by the plan's review, flow through lane a's supply loop. The mutual inductance M between vss_a and vdd_b induces jwM i_wire in lane b's loop, which lane b's decoupling divides down, so lane b's supply moves by v_b = Z_ba i_a, where Z_ba is the transfer impedance of the supply_coupling row. The victim's inverter TIA turns its supply into input current with a gain g_s of about 0.42 uA/mV at low frequency and 1 uA/mV near 500 MHz (its PMOS gate is held to the input by C_p, so the supply step appears across M2's gate), and the crosstalk referred to the victim's input is

    i_x = g_s Z_ba 1.1 i_a

With Z_ba at its largest, 1.0 Ohm at ss_cold, and 100 uApp, this gives up to 0.11 uApp near 500 MHz, against 0.077 to 0.098 uApp from the transient of the crosstalk row, whose PRBS7 spectrum falls off toward its 1 GHz null. An ac run of lane a's input to lane b's output showed that the mutual inductance carries almost all of it: without it the coupling falls by 20 dB, while removing the substrate resistor or the trim drivers' 1 kOhm moved it by under 0.6 dB (ac runs at tt, not kept as benches). With 100 pF and 2.6 Ohm the supply resonance sat near 450 MHz and the crosstalk read 0.214 uApp at tt (design failures, Crosstalk over its budget with 100 pF of decoupling).

The model takes the crosstalk budget, 0.2 uApp at the victim's input, as a bounded interferer at the decision, which takes half its peak-to-peak from every bit's margin: 4.07 uApp at ss_cold against 3.86 uApp for one lane (model bench of signoff/rx.toml in the same run, sensitivity_two_lane_uapp).

Shared trim
~~~~~~~~~~~

One trim word serves both lanes. The tester reads both lanes with both enabled at 20 MHz and 5 and 10 uA, each lane's gain from its two readings as for one lane, and picks the code that minimises the larger of the two lanes' predicted errors (receiver/trim.py, trim_two_lanes). It refuses a part whose lanes differ by more than 0.8 dB at code 8 or for which no code brings both within 1.5 dB of 78 dBOhm. The bias core's mismatch is common to the lanes, so they part only by their legs and chains. The split bench reads the lanes' difference over 16 seeds of the kit's mismatch at the tester condition. With the single receiver's half tail unit as M9 the split was 1.34 dB at 3 sigma, and M9 went to eight such units' width at the same density (design failures, Lane split over its row).

Rows
~~~~

.. list-table:: Two-lane rows (signoff run signoff/rx2.toml, lane cells extracted, bias_core and bias_leg schematic)
   :header-rows: 1

   * - Row, figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Bits in error, both lanes (of 254)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Eye height, lane a and lane b alike (mV)
     - 
     - 138.5
     - 139.0
     - 152.5
     - 155.7
     - 144.2
   * - Code chosen for both lanes on the tester
     - 
     - 11
     - 11
     - 9
     - 9
     - 10
   * - Lanes' split at code 8 on the tester (dB), refused above 0.8
     - 
     - 0.001
     - 0.001
     - 0.002
     - 0.001
     - 0.000
   * - Transimpedance after the shared trim, lane a (dBOhm)
     - 76.5 to 79.5
     - 78.25
     - 78.39
     - 78.17
     - 78.36
     - 78.22
   * - Transimpedance after the shared trim, lane b (dBOhm)
     - 76.5 to 79.5
     - 78.25
     - 78.39
     - 78.17
     - 78.36
     - 78.22
   * - Crosstalk referred to lane b's input, lane a at 100 uApp (uApp)
     - 0.2 or less
     - 0.082
     - 0.077
     - 0.092
     - 0.098
     - 0.079
   * - Crosstalk (dB)
     - 
     - -61.7
     - -62.3
     - -60.7
     - -60.2
     - -62.0
   * - Lane a's bits in error while en_b rises and falls (of 508)
     - 0
     - 
     - 0
     - 
     - 0
     - 
   * - Lane a's lowest eye height in those windows (mV)
     - 
     - 
     - 133.6
     - 
     - 151.5
     - 
   * - Lane a's 20 MHz gain, lane b off against on (dB)
     - under 0.2
     - 
     - 0.0001
     - 
     - 0.0001
     - 
   * - Lane b's settling after its enable, lane a running (us)
     - 20 or less
     - 
     - 3.61
     - 
     - 2.32
     - 
   * - Slowest settling after power-up and after enable (us)
     - 20 or less
     - 3.17
     - 3.65
     - 2.27
     - 2.34
     - 3.67
   * - Power, both lanes on (mW)
     - 22 or less at tt
     - 21.80
     - 18.47
     - 22.54
     - 28.42
     - 20.55
   * - Power, lane a alone (mW)
     - 
     - 11.36
     - 9.63
     - 11.76
     - 14.78
     - 10.70
   * - Supply current, both lanes off (uA)
     - 20 or less
     - 4.31
     - 4.38
     - 4.71
     - 5.69
     - 17.41
   * - Transfer impedance between the lanes' supplies, 1 MHz to 1 GHz (Ohm)
     - 2 or less
     - 0.786
     - 0.626
     - 1.018
     - 1.004
     - 0.622
   * - Lane a's own supply impedance, peak (Ohm)
     - 
     - 3.18
     - 3.12
     - 3.60
     - 3.58
     - 3.10
   * - At (MHz)
     - 
     - 335
     - 631
     - 335
     - 335
     - 668
   * - Lane b's own supply impedance, peak (Ohm)
     - 
     - 3.14
     - 3.07
     - 3.55
     - 3.52
     - 3.06
   * - At (MHz)
     - 
     - 335
     - 631
     - 316
     - 316
     - 631
   * - Lanes' split over 16 mismatch seeds, 3 sigma (dB)
     - 0.8 or less
     - 0.641
     - 
     - 
     - 
     - 
   * - Parts beyond 0.8 dB of split, normal law (%)
     - 
     - 0.0086
     - 
     - 
     - 
     - 

The lanes read alike at every corner because the corners carry no mismatch. The lane split row holds them apart at the tester condition, and its normal law puts 0.0086% of parts beyond the tester's refusal at 0.8 dB. Power with both lanes on is 21.80 mW at tt against 22. Lane a alone with the core draws 11.36 mW, so lane b with its leg and its share of the core adds 10.44 mW, against 10.97 mW for the single receiver. The supply current with both lanes off is leakage and binds at ff_hot, 17.41 uA against 20.

Sign-off run time
-----------------

Every after-trim bench first runs the trim procedure, whose two 20 MHz readings are transients of the whole receiver. At a 20 ps step they took about 140 s each at tt. At 200 ps (250 samples a period) the 10 uA reading moved from 86.6618 to 86.6607 mV (0.001%), against 86.6547 mV at 250 ps and 86.6331 mV at 500 ps, and the code and gain at tt stayed 6 and 78.02 dBOhm (trim bench, landed receiver). The PRBS7 decks step at 25 ps with 125 ps edges. At tt, code 6, the 5, 10, 20 and 25 ps steps gave 0 errors of 254 bits, eye heights of 153.999, 153.960, 153.997 and 154.040 mV and the same 0.97 UI width, in 421, 238, 141 and 107 s (landed receiver). The trim table is its own bench, so that the trim-array fault reruns only the 16-code table, and the start-up and offset-filter faults rerun the start-up and offset-loop benches, the shortest that catch them.

The two-lane benches run with ngspice's klu solver (design failures, Two-lane transients with the default solver) and keep their transients to one PRBS7 period after the run-in, 155 ns. The function2 and power2 transients step at 50 ps, which moved the eye at tt from 138.6 to 138.5 mV and left the bit count and the power unchanged, and the power with both lanes on is read from the function2 run. The crosstalk row is the difference of two runs, and the victim's own edges, at about 1.6 mV/ps, turn the two runs' different time grids into difference. At tt it read 3.70 mVpp at 50 ps, 0.575 mVpp at 25 ps and 0.446 mVpp at 12.5 ps, and 0.83, 0.393 and 0.387 mVpp at the victim's decision instants, so the row keeps 25 ps and reads about 30% above the converged figure. The lane switch bench steps up to 10 ns between lane a's windows. The tester readings of gain2 run 200 ns, two 20 MHz periods after 100 ns of settling. .ci/run runs one configuration at a time, with every core, so that no run waits for a core while signoff's clock runs on its bench. Each ngspice run that the project's bench commands start stops after 20 minutes of processor time (40 for the lane switch), a limit that other load on the machine does not bring closer.

Junction areas and wire loads
-----------------------------

Every MOS in the schematics leaves as, ad, ps and pd at 0, and the kit's model then computes them from w, ng and its diffusion lengths. The levels run prints them for the TIA devices: M1 has 8.8 um2 of source and 7.6 um2 of drain area and 7.3 fF of drain junction capacitance at tt, M2 and M4 have 39.5 and 38.0 um2. The extracted netlists carry the drawn areas instead.

Every leaf cell is drawn and carries no estimated wire load of its own. The wires between cells are not drawn, so the hand-written levels keep the kit's estimated wire load (cparasitic) on each of them: 20 fF on the TIA input, 15 fF on vtia, 10 fF on each splitter output, on each gain-cell output and on each correction gate, 5 fF on each filter node and on each bias line. Each gain cell holds its band-limit capacitors, two turned-over 6 by 6 um MIMs across its outputs. The layout note gives the extracted capacitances.

Operating levels
----------------

The levels run prints each device's overdrive (vgt) and drain-source voltage against its saturation voltage at the five corners, with 12 uA of photocurrent at code 8. The tables below repeat its main lines.

.. list-table:: Overdrive vgt, vds and vdsat (V), code 8, 12 uA (make levels, schematic)
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tia M1
     - +0.163 vds 0.588 / 0.193
     - +0.152 vds 0.600 / 0.194
     - +0.167 vds 0.650 / 0.178
     - +0.192 vds 0.576 / 0.204
     - +0.170 vds 0.516 / 0.217
   * - tia M3
     - +0.223 vds 0.588 / 0.221
     - +0.218 vds 0.600 / 0.227
     - +0.222 vds 0.650 / 0.207
     - +0.248 vds 0.576 / 0.232
     - +0.236 vds 0.516 / 0.247
   * - tia M2
     - +0.175 vds 0.313 / 0.206
     - +0.174 vds 0.267 / 0.217
     - +0.179 vds 0.238 / 0.195
     - +0.190 vds 0.359 / 0.212
     - +0.179 vds 0.328 / 0.231
   * - tia M4
     - +0.177 vds 0.299 / 0.208
     - +0.175 vds 0.273 / 0.218
     - +0.179 vds 0.251 / 0.196
     - +0.194 vds 0.326 / 0.216
     - +0.184 vds 0.296 / 0.234
   * - splitter pair
     - +0.158 vds 0.685 / 0.189
     - +0.156 vds 0.639 / 0.195
     - +0.188 vds 0.639 / 0.188
     - +0.178 vds 0.695 / 0.196
     - +0.151 vds 0.602 / 0.206
   * - splitter tail
     - +0.184 vds 0.305 / 0.195
     - +0.207 vds 0.289 / 0.222
     - +0.196 vds 0.270 / 0.193
     - +0.189 vds 0.330 / 0.191
     - +0.203 vds 0.317 / 0.222
   * - gain cell 1 pair
     - +0.103 vds 0.607 / 0.163
     - +0.093 vds 0.620 / 0.167
     - +0.121 vds 0.686 / 0.153
     - +0.124 vds 0.594 / 0.167
     - +0.094 vds 0.522 / 0.182
   * - gain cell 1 tail
     - +0.184 vds 0.409 / 0.195
     - +0.207 vds 0.338 / 0.222
     - +0.196 vds 0.266 / 0.193
     - +0.189 vds 0.461 / 0.191
     - +0.203 vds 0.422 / 0.222
   * - gain cell 2 pair
     - +0.106 vds 0.584 / 0.164
     - +0.096 vds 0.593 / 0.168
     - +0.125 vds 0.646 / 0.155
     - +0.126 vds 0.567 / 0.168
     - +0.096 vds 0.500 / 0.183
   * - gain cell 2 tail
     - +0.184 vds 0.430 / 0.195
     - +0.207 vds 0.363 / 0.222
     - +0.196 vds 0.303 / 0.193
     - +0.189 vds 0.486 / 0.191
     - +0.203 vds 0.443 / 0.222
   * - error amp tail
     - +0.119 vds 0.555 / 0.160
     - +0.137 vds 0.477 / 0.185
     - +0.113 vds 0.459 / 0.146
     - +0.112 vds 0.622 / 0.149
     - +0.138 vds 0.534 / 0.188
   * - correction p
     - +0.079 vds 0.210 / 0.139
     - +0.079 vds 0.212 / 0.159
     - +0.074 vds 0.231 / 0.127
     - +0.079 vds 0.235 / 0.131
     - +0.081 vds 0.221 / 0.161
   * - trim switch n
     - +0.126 vds 0.000 / 0.172
     - +0.029 vds 0.001 / 0.147
     - -0.056 vds 0.001 / 0.106
     - +0.241 vds 0.000 / 0.232
     - +0.220 vds 0.000 / 0.240
   * - trim switch p
     - +0.071 vds 0.000 / 0.156
     - +0.063 vds 0.001 / 0.166
     - +0.069 vds 0.001 / 0.139
     - +0.093 vds 0.000 / 0.163
     - +0.096 vds 0.000 / 0.192

.. list-table:: Tail drain-source voltage above vdsat, mV (make levels, schematic)
   :header-rows: 1

   * - Tail
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - splitter tail
     - 110
     - 67
     - 77
     - 139
     - 95
   * - gain cell 1 tail
     - 214
     - 116
     - 73
     - 270
     - 200
   * - gain cell 2 tail
     - 235
     - 141
     - 110
     - 295
     - 221
   * - error amp tail
     - 396
     - 292
     - 313
     - 473
     - 346

Every tail keeps 67 mV or more above its vdsat at every corner, against 50 mV asked. The gain-cell pairs are 80 um wide at 1 mA a side, so their gate-source voltage leaves the next tail its headroom at ss_cold, and their loads drop 0.18 V. The output common mode is 0.94 to 1.05 V.

.. list-table:: Gain of each stage at 20 MHz, code 8 (make levels, schematic)
   :header-rows: 1

   * - Stage
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - TIA (Ohm)
     - 1084
     - 1200
     - 982
     - 976
     - 1193
   * - phase splitter
     - 1.90
     - 1.86
     - 2.02
     - 2.02
     - 1.89
   * - gain cell 1
     - 1.87
     - 1.82
     - 2.01
     - 2.03
     - 1.83
   * - gain cell 2
     - 1.88
     - 1.82
     - 2.03
     - 2.03
     - 1.84

Trim table at ss_cold against tt
--------------------------------

The levels run also takes the 20 MHz transimpedance of all 16 codes at tt and at ss_cold. Relative to code 8, the two tables differ by 0.073 dB at most, against half the smallest step at tt, 0.155 dB. The shipped table, from the array's law, lies within 0.16 dB of the tt table at every code. The table bench takes the same 16-code table on the drawn array at each corner's tester condition, and the project's row trim_table holds its largest difference from the shipped steps to 0.3 dB (0.10 to 0.17 dB, extracted).

Temperature drift after trim
----------------------------

A part is trimmed once at the tester condition (1.2 V, 27 C) and keeps its code over supply and temperature, and the trim bench does the same at each process corner. The bias core's gm-setting devices run at the pairs' length and the splitter pair's current density, a quarter of the core resistor's conductance is rhigh, and the tail reference follows the gain cells' tail level (Bias cell, section Constant-gm core). At code 8 the 20 MHz transimpedance drifts by at most 0.34 dB from the tester condition to the ends of the ranges, for tt, ss, ff, sf and fs with their passives (receiver.drift in the levels run, schematic), against 1.40 dB with the former core. After trim the gain reads 77.95 to 78.20 dBOhm over the five corners (trim bench, extracted input core).

Levels run output
-----------------

The full output of ``make levels`` on these schematics, as run for these notes:

.. literalinclude:: levels.txt
   :language: none
