Design notes
============

These notes size the feedforward inverter TIA from its small-signal equations and record the operating levels, noise and stability of the whole receiver. Figures marked schematic are from the xschem netlists with estimated wire loads, in the levels run (``make levels``, receiver/levels.py and receiver/drift.py). Figures marked extracted are from the sign-off benches of signoff/rx.toml (run ``signoff run signoff/rx.toml``), where the tia, trim_array, phase_splitter and bias cells are simulated from their extracted layouts and the gain cells and the offset loop from their schematics. The budgets that the figures are compared against are set out in the next section.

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

The TIA is an inverter with its feedback resistor RF in the trim array. M1 (NMOS, w = 40 um, l = 0.13 um, 10 fingers) and the feedforward device M3 (NMOS, w = 30 um, l = 0.18 um, 6 fingers) have their gates on the input node and their drains on vtia. M2 (PMOS, w = 200 um, l = 0.13 um, 40 fingers) has its gate coupled to the input through C_p (MIM, 31 by 31 um, 1.44 pF) and biased through R_G (rhigh, 240 kOhm) from vbp, the gate of a 1:25 replica in the bias cell. M2's current is therefore set by the bias cell (2.5 mA at tt), and M1 and M3 take it at their gate-source voltage, which sets the input and output near 0.6 V. M3 carries about half of the current, which is the feedforward device's role in the reference article (Section 3.1): the current it takes flows in the PMOS and raises the PMOS transconductance.

The coupling of M2's gate divides its transconductance by

    k = C_p / (C_p + C_gs2 + C_gsol2) = 1440 / (1440 + 69 + 84) = 0.904

so that the input sees gm2' = k gm2. Below f_G = 1 / (2 pi R_G (C_p + C_gs2 + C_gsol2)) = 0.42 MHz the gate follows vbp instead and M2 acts as a current source. The 20 MHz trim frequency and the whole data band lie above f_G.

Gain
~~~~

Equation 1 of the reference article, with gm2 replaced by gm2' and no load resistor, gives the low-frequency transimpedance

    Z_T = -(G_m RF - 1) / (G_m + G_ds),   G_m = gm1 + gm2' + gm3,   G_ds = gds1 + gds2 + gds3

and the open-loop gain of the inverter loaded by RF is A = G_m / (G_ds + 1/RF).

.. list-table:: TIA at tt, code 8
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1, gm3, gm2 (mS, make levels, schematic)
     - 11.0, 9.8, 23.2
   * - G_m with gm2' (mS)
     - 41.7
   * - G_ds (mS)
     - 2.53
   * - RF at code 8 (Ohm)
     - 1019
   * - Z_T from equation 1 (Ohm)
     - 938
   * - Z_T simulated at 20 MHz (Ohm, make levels, schematic)
     - 914
   * - A from the equation
     - 11.9
   * - Loop gain at 20 MHz by double injection (tia_loop bench, extracted)
     - 10.9

Z_T is 0.90 RF. The same equation gives A of 11 to 12.4 over the corners, against the budget of 6 or more.

Bandwidth
~~~~~~~~~

The closed loop has the time constant

    tau = RF (C_T / (1 + A) + C_f)

where C_T is the capacitance at the input node and C_f the capacitance across RF. M2's drain-gate overlap reaches the input through C_p, so it counts in C_f with the factor k.

.. list-table:: Capacitance budget at tt, fF (make levels, schematic; signoff extract, extracted)
   :header-rows: 1

   * - Term
     - Budget
     - Schematic
     - Extracted
   * - Photodiode
     - 500
     - 500
     - 500
   * - Input wiring
     -
     - 20 (estimate)
     - 20 between cells (estimate), 28 in the TIA and the array
   * - C_gs + C_gsol of M1 and M3
     -
     - 69
     - 69
   * - M2's gate through C_p, with 42 fF of g2 wiring when extracted
     -
     - 139
     - 172
   * - Inverter input capacitance
     - under 350
     - 208
     - 241
   * - C_T
     - about 900
     - 728
     - 789
   * - C_gdol of M1 and M3
     -
     - 30
     - 30
   * - k C_gdol of M2
     -
     - 70
     - 68
   * - Wiring between in and out, with k times g2 to out
     -
     -
     - 7
   * - C_f
     - under 60
     - 100
     - 105

C_f exceeds its 60 fF budget, mostly because M2 needs 200 um to carry 2.5 mA at 0.18 V of overdrive. The design answers this with a lower RF (1.0 kOhm at code 8 rather than 1.45 kOhm), so RF C_f is about 107 ps (a pole near 1.5 GHz) and tau = 1019 Ohm x (789 / 12.9 + 105) fF = 169 ps with the extracted capacitances, a closed-loop bandwidth near 0.94 GHz for the TIA alone. The gain that RF gives up is taken by the splitter and the gain cells, whose loads are sized so that the corners trim to codes 4 to 6. The receiver reaches 706 to 908 MHz over the five corners at the trimmed code (ac bench, extracted), against the 600 MHz limit, and misses the 750 MHz target at ss_hot (706 MHz) and ff_hot (720 MHz).

RF rises with the code, and the bandwidth falls by about 40 MHz a code. A scratch ac run on the extracted core at tt, with the earlier gain-cell loads of 205 Ohm and not kept, gave 857 MHz at code 5 and 688 MHz at code 9. Each unit of the trim array also couples 4.7 fF from its mid node to out, and an open unit sees that coupling in series with its rppd from in, so the high codes add feedback capacitance. Three changes were run against the target. Raising the gain-cell loads from 205 to 220 Ohm moved the corners three codes down and took ff_hot from 655 to 756 MHz and tt from 686 to 804 MHz (ac bench, extracted). Doubling the correction pair for the offset loop's range then added about 50 fF of drain capacitance to each splitter output and cost 38 MHz at tt and 36 MHz at ff_hot. A correction pair of half the width at l = 0.35 um would have taken half that capacitance back, but its mirror ratio fell and the loop's range with it (residual 37 mV for a -30 mV offset at the splitter output at tt, against 13 mV), so it was not kept. Splitter loads 14% lower with gain-cell loads of 241 Ohm, which raise the splitter's output pole and keep the total gain, gave 753 MHz against 749 MHz at ss_hot in a scratch ac run on the schematic netlists (not kept), at 3 nA more noise and 17 mV less headroom for gain cell 2's tail at ss_cold. The 750 MHz target is therefore missed at ss_hot and ff_hot after these three runs, with 706 MHz as the best extracted figure. The bandwidth row holds at every corner with 106 MHz of margin.

Noise
~~~~~


Equation 2 of the reference article adds the three devices' noise as 1/gm1 + 1/gm2 + 1/gm3, which is the sum for devices in series. M1, M2 and M3 are in parallel at vtia, so their drain noise currents add and the equivalent input voltage noise is

    S_v = (S_id1 + S_id2 + S_id3) / G_m^2

with M2's full drain noise over its reduced transconductance gm2'. The input-referred current noise is then

    S_i(f) = 4kT / RF + S_v (1 / RF^2 + (2 pi f C_T)^2)

and equation 3 integrates it with the noise bandwidths BW_n1 = 1.11 BW and BW_n2 = 1.49 BW, here capped at the 1 GHz integration limit. PSP gives a drain noise S_id near 0.81 x 4kT gm for these devices at tt, against the Gamma of about 2 that the article assumes.

.. list-table:: TIA noise at tt, code 8
   :header-rows: 1

   * - Term
     - Equation
     - Simulated (make levels, schematic)
   * - 4kT/RF (pA/sqrt(Hz))
     - 4.03
     -
   * - S_v (nV/sqrt(Hz))
     - 0.69
     -
   * - RF, integrated to 1 GHz (nA rms)
     - 126
     - 120
   * - TIA devices, integrated to 1 GHz (nA rms)
     - 58
     - 59

The TIA is not the largest part of the total. The levels run breaks the input-referred noise down by block.

.. list-table:: Input-referred noise to 1 GHz by block, code 8, nA rms (make levels, schematic)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - RF (trim array)
     - 120
     - 122
     - 122
     - 122
     - 120
   * - Splitter pair and loads
     - 87
     - 90
     - 84
     - 84
     - 89
   * - Offset loop
     - 70
     - 64
     - 70
     - 73
     - 67
   * - TIA devices
     - 59
     - 66
     - 60
     - 55
     - 61
   * - Splitter R_b and R_ref
     - 47
     - 46
     - 52
     - 51
     - 45
   * - TIA gate resistor R_G
     - 35
     - 33
     - 38
     - 39
     - 34
   * - Gain cell 1
     - 33
     - 36
     - 31
     - 30
     - 34
   * - Bias
     - 29
     - 31
     - 32
     - 29
     - 28
   * - Gain cell 2
     - 15
     - 17
     - 13
     - 13
     - 16
   * - Total
     - 189
     - 193
     - 192
     - 190
     - 190


The receiver reads 201 to 219 nA at the trimmed codes 4 to 6 over the five corners (noise bench, extracted), against the 250 nA limit and a 220 nA target. A lower code means a lower RF and more of its noise, so ss_cold and ff_cold at code 4 are the worst. The levels run also checks that the kit's rppd and rhigh give 4kTR in .noise: the ratio of simulated to expected density is 1.000 for both at every corner.

Offset loop noise and correction range
--------------------------------------

The error amplifier drives the correction pair in the splitter. The pair carries the loop's action up to its crossover, near 0.1 to 0.2 MHz, and the amplifier's noise reached the splitter's loads through it at full bandwidth. An rhigh of 37 um (about 100 kOhm) and a 1 pF MIM to vdd now sit between each amplifier output and its correction gate, so the mirror's noise is cut above about 1 MHz. The table gives each device's share in two bands.

.. list-table:: Offset-loop noise by device, input-referred nA rms below / above 1 MHz, code 8 (make levels, schematic)
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Amplifier load M3, M4, each
     - 37.1 / 18.2
     - 34.8 / 15.2
     - 35.3 / 21.5
     - 36.7 / 22.7
     - 36.7 / 16.2
   * - Amplifier input pair M1, M2, each
     - 21.1 / 10.3
     - 19.2 / 8.4
     - 20.3 / 12.2
     - 21.1 / 12.9
     - 20.2 / 9.0
   * - Correction pair M7, M8, each
     - 1.2 / 23.7
     - 1.2 / 24.2
     - 1.0 / 21.6
     - 1.1 / 22.5
     - 1.2 / 24.6
   * - Filter resistors, each
     - 9.4 / 0.8
     - 8.4 / 0.5
     - 9.0 / 1.2
     - 9.6 / 1.4
     - 8.9 / 0.6
   * - Low-pass resistors, each
     - 7.7 / 5.2
     - 7.3 / 4.5
     - 6.6 / 5.3
     - 7.3 / 5.8
     - 7.8 / 4.8
   * - Loop in all
     - 62.8 / 45.3
     - 58.5 / 42.7
     - 59.8 / 47.1
     - 62.3 / 49.5
     - 61.6 / 44.1


Below 1 MHz the amplifier's own noise appears at the output as it would at its input, because the loop holds the filtered outputs to it, so only the input pair's area and the mirror's flicker noise reduce it. Above 1 MHz the low-pass leaves the correction pair's own drain noise as the largest term.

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
     - 46.53
     - 43.13
     - 69.40
     - 53.91
     - 33.32
   * - -30
     - 13.39
     - 11.24
     - 32.74
     - 18.58
     - 8.59
   * - -20
     - 3.79
     - 4.29
     - 4.63
     - 3.73
     - 3.89
   * - -10
     - 1.54
     - 1.82
     - 1.66
     - 1.46
     - 1.64
   * - 10
     - -1.28
     - -1.63
     - -1.31
     - -1.16
     - -1.38
   * - 20
     - -2.47
     - -3.29
     - -2.50
     - -2.16
     - -2.64
   * - 30
     - -3.66
     - -5.18
     - -3.70
     - -3.07
     - -3.88
   * - 40
     - -4.99
     - -7.47
     - -5.05
     - -3.93
     - -5.20


The offset row holds 4.2 mV at 3 sigma over 30 samples (offset bench, tt). The loop's DC gain is 28 to 45 (offset_loop bench), its filter pole 3.3 to 5.6 kHz (``make blocks``), its phase margin 70 to 80 degrees and the low cutoff 99 to 204 kHz (offset_loop and ac benches).

TIA loop stability
------------------

The tia_loop bench breaks the loop between the inverter's output and the trim array. The inverter's output resistance (1/G_ds, about 400 Ohm) is not small against RF, so a voltage injection alone leaves out RF's loading of vtia. The bench holds two copies of the core, one with a voltage injection (Tv = -v_return / v_forward) and one with a current injection at the same point (Ti = -i_return / i_forward), and forms T = (Tv Ti - 1)/(Tv + Ti + 2). Below 100 MHz the two readings agree (10.9 and 11.0 at 20 MHz at tt, code 8). Above it they part: at code 0 the voltage injection alone reads 105 degrees of margin and the double injection 71 to 74 degrees (tia_loop bench, extracted).

A third copy gives the TIA's closed-loop response to the photocurrent. At code 0 it peaks by 0.51 to 0.74 dB and at code 15 by 0.36 to 0.47 dB over the corners, against 0.24 to 0.38 dB and 0.23 to 0.34 dB for T/(1 + T) from the double injection. The closed loop's own transimpedance has the zero of RF and C_f and the input pole besides, so the two need not match, but both show a small peaking that fits a margin near 70 degrees rather than over 100. The worst margin over the 16 codes is 71.0 degrees at ss_hot (rx and input_core runs, extracted), against the 45 degree limit.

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
     - Z_T(f) = z0 (z_low/z0 + jf/f_gate) / (1 + jf/f_gate) / (1 + jf/(Q f_n) - (f/f_n)^2)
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

with T positive at DC, and each block's noise reaches the output through the stages that follow it and 1/(1 + T). The transfers are fitted in log magnitude and phase (Levenberg-Marquardt), and the densities by non-negative least squares in relative error, over 1 kHz to 1 GHz (the loop's density to 30 MHz, above which it is a floor under 1 nV/sqrt(Hz) that no shape holds and that adds under 1% at the output). Every fit has an rms log error of 0.03 or less, about 3%, at the five corners. The model's figures are the fitted parameters' only, with no constant tuned to the receiver's run.

.. list-table:: Fitted blocks at tt, code 6 (model bench, extracted core)
   :header-rows: 1

   * - Block
     - Parameters
   * - TIA
     - z0 = -833 Ohm, z_low = -788 Ohm, f_gate = 0.20 MHz, f_n = 1.39 GHz, Q = 0.55, white 4.5 pA/sqrt(Hz), capacitive term 5.0 pA/sqrt(Hz) at 1 GHz
   * - splitter
     - a0 = -1.92, f_c = 62.6 kHz, f_p = 1.62 GHz, white 5.0 nV/sqrt(Hz) at the output
   * - correction input
     - a0 = -0.41
   * - gain cells
     - a0 = 2.25 and 2.25, f_p = 3.46 and 4.47 GHz, white 4.2 nV/sqrt(Hz) at the output
   * - offset loop
     - a0 = 17.0, f_filter = 4.0 kHz, f_amplifier = 0.50 MHz, so T0 = 35.5

.. list-table:: Model against the transistors at the trimmed code (model bench; transistor figures from the noise, ac and eye benches of the same run)
   :header-rows: 1

   * - Corner
     - Noise, model / transistors (nA)
     - Error (%)
     - Gain at 20 MHz (dBOhm)
     - Bandwidth (MHz)
     - Low cutoff (kHz)
     - Eye height at 20 uApp (mV)
   * - tt
     - 201.6 / 201.2
     - 0.18
     - 78.16 / 78.02
     - 771.7 / 765.7
     - 136.4 / 133.1
     - 160.4 / 154.0
   * - ss_hot
     - 205.0 / 204.6
     - 0.22
     - 78.40 / 78.27
     - 713.9 / 706.2
     - 101.4 / 99.1
     - 164.9 / 158.5
   * - ss_cold
     - 218.3 / 219.0
     - 0.34
     - 78.38 / 78.23
     - 900.6 / 908.1
     - 198.1 / 192.9
     - 165.2 / 161.3
   * - ff_cold
     - 216.1 / 216.8
     - 0.35
     - 78.36 / 78.19
     - 885.4 / 900.4
     - 209.9 / 204.3
     - 164.6 / 160.1
   * - ff_hot
     - 208.2 / 208.4
     - 0.10
     - 78.12 / 77.97
     - 716.4 / 720.0
     - 108.7 / 105.9
     - 158.6 / 153.4

The model's gain is 0.13 to 0.17 dB above the transistors'. The block runs drive each block from an ideal source where the receiver has the previous stage's output resistance, which is the likely cause, and no run has separated it. The model's eye is 4 to 6 mV (2.5 to 4%) higher than the eye bench's, of which the gain difference is about 2%, and the model is linear where the transistor chain is not. The eye width is the same (0.97 to 0.98 UI).

.. list-table:: Input-referred noise to 1 GHz by block (model bench, nA rms)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - TIA with RF
     - 145.9
     - 151.4
     - 158.6
     - 153.8
     - 150.0
   * - splitter with R_b, R_ref and its share of the bias
     - 108.8
     - 111.1
     - 118.2
     - 118.0
     - 114.2
   * - offset loop
     - 76.5
     - 69.8
     - 83.1
     - 87.0
     - 76.7
   * - gain cell 1
     - 37.0
     - 39.7
     - 37.3
     - 36.3
     - 39.6
   * - gain cell 2
     - 16.7
     - 18.4
     - 15.5
     - 15.2
     - 18.4

The model's breakdown counts the bias cell's noise with the block that it reaches in each block run, so it differs from the levels run's breakdown by device group at code 8.

The planted fault offset_filter_cap cuts the offset filter's capacitance to a tenth. In a patched copy the model bench gave a low cutoff of 476.9 kHz at tt and 707.4 kHz at ff_cold (136.4 and 209.9 kHz clean), against 472.0 and 699.4 kHz from the ac bench of the same copy, so the model follows the fault through the loop's fitted f_filter.

Sensitivity
~~~~~~~~~~~

The model predicts the PRBS7 response by FFT over one period of the pattern, with the bench's 125 ps edges, and reads its eye with the eye bench's own alignment and eye measurement. For the bit error ratio it takes each of the 127 bits at the best phase of the eye, the output noise integrated from 1 kHz to 10 GHz (2.0 to 2.3 mV rms) as a Gaussian sigma, and the residual offset at 3 sigma as an error of the decision threshold, which takes margin from one symbol and gives it to the other. The ratio is the mean over the bits, and the sensitivity is the amplitude where it reaches 1e-12 (Q = 7.03).

The residual offset in the model is the error amplifier's input offset, from the kit's mismatch coefficients (sg13_lv threshold 3.9 and 2.2 mV um, current factor 0.5% and 0.33% um) over its devices' areas with M1 and M3's gm from the block run, and the open-loop offset of the splitter and gain-cell pairs divided by 1 + T0. It gives 4.1 to 4.4 mV at 3 sigma over the corners, against 4.2 mV from the offset bench's 30 samples at tt.

The sensitivity is 4.5 to 4.8 uApp, worst at ss_cold, and 3.5 to 3.8 uApp without the offset, against the stretch row of 3 uApp and the budget of 2.8 uApp. Without intersymbol interference or offset the bound is 2 Q sigma_in, 2.8 to 3.1 uApp for the receiver's 201 to 219 nA, so with today's offset and eye the stretch row needs the noise near 115 nA, a little over half of today's. The offset loop and the splitter are the places where it can be found (the noise tables above). No attempt at the stretch row was made in this work, and the row stays printed as unmet.

Gain over process
~~~~~~~~~~~~~~~~~

The model samples the kit's process spread of the rppd and rhigh sheets (3.3% and 8.33% at one sigma, from the kit's statistical library) and of the transistors. Each stage's gain is gm R_L, with gm following the constant-gm core's conductance, 73% rppd and 27% rhigh (the bias cell's R2 and R5), and R_L the rppd sheet. The TIA's gain follows RF. A transistor sample at z sigma moves each block's 20 MHz gain log-linearly toward its gain at the kit's ss or ff corner, placed at 3 sigma as the kit's resistor corners are, from block runs at those corners. These move each block by under 2%, because the core tracks the transistors. Every sample is then trimmed by the trim procedure, with the model's gain at code 8 as the tester's reading.

At tt, 20000 samples (``make records``, doc/model_records.txt) give 79.06 dBOhm mean and 0.79 dB sigma at code 8 before trim, and 77.95 dBOhm mean and 0.11 dB sigma after trim, between 77.73 and 78.30 dBOhm. 1.6% of the samples lie more than the table's span above the target and are rejected by the procedure, because the untrimmed gain is centred 1 dB above 78 dBOhm at code 8 so that the corners trim to the lower codes, which have the wider bandwidth.

Junction areas and wire loads
-----------------------------

Every MOS in the schematics leaves as, ad, ps and pd at 0, and the kit's model then computes them from w, ng and its diffusion lengths. The levels run prints them for the TIA devices: M1 has 8.8 um2 of source and 7.6 um2 of drain area and 7.3 fF of drain junction capacitance at tt, M2 has 39.5 and 38.0 um2. The extracted netlists carry the drawn areas instead.

The drawn cells (tia, trim_array, phase_splitter, bias) carry no estimated wire load of their own. The wires between cells are not drawn, so the hand-written levels keep the kit's estimated wire load (cparasitic) on each of them: 20 fF on the TIA input, 15 fF on vtia, 10 fF on each splitter output and 5 fF on each bias line. The schematic cells that are not drawn keep theirs: 10 fF on each gain-cell output and on the error amplifier's outputs, and 5 fF on the filter nodes. Input core layout gives the extracted capacitances.

Operating levels
----------------

The levels run prints each TIA device's overdrive (vgt) and every tail's drain-source voltage against its saturation voltage at the five corners, with 12 uA of photocurrent at code 8. The tables below repeat its main lines.

.. list-table:: Overdrive and tail headroom, V (make levels, schematic)
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - TIA M1 overdrive
     - 0.183
     - 0.172
     - 0.188
     - 0.213
     - 0.190
   * - TIA M3 overdrive
     - 0.243
     - 0.238
     - 0.242
     - 0.269
     - 0.256
   * - TIA M2 overdrive
     - 0.183
     - 0.182
     - 0.186
     - 0.199
     - 0.187
   * - Error amplifier tail vds / vdsat
     - 0.486 / 0.160
     - 0.403 / 0.185
     - 0.395 / 0.146
     - 0.551 / 0.149
     - 0.456 / 0.188
   * - Splitter tail vds / vdsat
     - 0.305 / 0.195
     - 0.289 / 0.222
     - 0.269 / 0.193
     - 0.330 / 0.191
     - 0.317 / 0.222
   * - Gain cell 1 tail vds / vdsat
     - 0.405 / 0.195
     - 0.335 / 0.222
     - 0.264 / 0.193
     - 0.458 / 0.191
     - 0.418 / 0.222
   * - Gain cell 2 tail vds / vdsat
     - 0.391 / 0.195
     - 0.324 / 0.222
     - 0.264 / 0.193
     - 0.443 / 0.191
     - 0.401 / 0.222
   * - Output common mode
     - 0.974
     - 0.915
     - 0.908
     - 1.008
     - 0.899


.. list-table:: Tail drain-source voltage above vdsat, mV (make levels, schematic)
   :header-rows: 1

   * - Tail
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Splitter tail
     - 110
     - 67
     - 77
     - 139
     - 95
   * - Gain cell 1 tail
     - 210
     - 113
     - 71
     - 267
     - 196
   * - Gain cell 2 tail
     - 196
     - 103
     - 71
     - 252
     - 179
   * - Error amplifier tail
     - 327
     - 218
     - 248
     - 403
     - 268


Every tail keeps 67 mV or more above its vdsat at every corner, against 50 mV asked. The gain-cell pairs are 80 um wide at 1 mA a side, so their gate-source voltage leaves the next tail its headroom at ss_hot, and their loads drop 0.22 V. The error amplifier's input pair (16 um by 2 um) sits low enough on its gate voltage to leave its tail 218 mV. The output common mode is 0.90 to 1.01 V.

.. list-table:: Gain of each stage at 20 MHz, code 8 (make levels, schematic)
   :header-rows: 1

   * - Stage
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - TIA (Ohm)
     - 914
     - 1014
     - 824
     - 821
     - 1007
   * - Phase splitter
     - 1.90
     - 1.87
     - 2.02
     - 2.02
     - 1.89
   * - Gain cell 1
     - 2.25
     - 2.19
     - 2.43
     - 2.43
     - 2.19
   * - Gain cell 2
     - 2.25
     - 2.18
     - 2.43
     - 2.42
     - 2.19

Trim table at ss_cold against tt
--------------------------------

The levels run also takes the 20 MHz transimpedance of all 16 codes at tt and at ss_cold. Relative to code 8, the two tables differ by 0.044 dB at most, against half the smallest step at tt, 0.154 dB. The shipped table, from the array's law, lies within 0.15 dB of the tt table at every code. The trim bench takes the same 16-code table on the drawn array at each corner's tester condition, and the project's row trim_table holds its largest difference from the shipped steps to 0.3 dB.

Temperature drift after trim
----------------------------

A part is trimmed once at the tester condition (1.2 V, 27 C) and keeps its code over supply and temperature, and the trim bench does the same at each process corner. The bias core's gm-setting devices run at the pairs' length and the splitter pair's current density, a quarter of the core resistor's conductance is rhigh, and the tail reference follows the gain cells' tail level (Bias cell, section Constant-gm core). At code 8 the 20 MHz transimpedance drifts by at most 0.24 dB from the tester condition to the ends of the ranges, for tt, ss, ff, sf and fs with their passives (receiver.drift in the levels run, schematic), against 1.40 dB with the former core. After trim the gain reads 77.97 to 78.27 dBOhm over the five corners (trim bench, extracted).

Levels run output
-----------------

The full output of ``make levels`` on these schematics, as run for these notes:

.. literalinclude:: levels.txt
   :language: none
