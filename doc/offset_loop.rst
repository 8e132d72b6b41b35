Offset loop sensing cells
=========================

The offset loop senses the receiver output through ``offset_filter``, amplifies the filtered difference in ``error_amp`` and returns it as a current that a PMOS correction pair steers into the phase splitter's loads. The filter's differential capacitor sets the loop's only slow pole. The amplifier drives the two gates of the correction pair from its two load nodes, so that at balance both correction devices carry the same current and an input difference steers it.

Ports
-----

.. list-table:: offset_filter
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - outp, outn
     - input
     - receiver output, common mode 0.87 to 0.99 V
   * - fp, fn
     - output
     - filtered output to the error amplifier
   * - st
     - input
     - start-up window, high during the window
   * - stb
     - input
     - complement of st
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

.. list-table:: error_amp
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - from fp and fn, inp is the input whose rise makes eo rise
   * - eo
     - output
     - output side of the mirror, gate of one correction device
   * - ed
     - output
     - diode side of the mirror, gate of the other correction device
   * - vbi
     - input
     - bias gate, 50 uA a unit device
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

Filter
------

Each output line passes through an rhigh resistor (w = 0.5 um, l = 75 um, b = 3, about 1 MOhm at tt) to fp or fn. Two 5 pF MIM capacitors (57.7 um square) connect fp to fn, turned over against each other so that both nodes carry the same bottom-plate parasitic. The differential pole is 1/(2 pi 2R C) with C = 10 pF, 7.9 kHz at tt (model bench fit). The resistors were 2 MOhm until the cascoded receiver's lower loop gain made the outputs settle too slowly after enable at two crossings (design notes, Offset loop noise and correction range). The common mode sees only the wiring and the amplifier's gates, so it follows the output at once.

A PMOS switch (w = 2 um, l = 0.13 um) across each resistor is closed by stb during the start-up window. An NMOS of the same size in parallel, driven by st, barely conducts at the 1 V level. It is there because its gate edge offsets the PMOS feedthrough when the window closes. The filt run takes the excursion of fp in either direction as the window closes, 0.6 to 0.9 mV, common to fp and fn. With the switches closed, fp - fn settles to 1% of a 100 mV input difference within 220 ns, well inside the 1.5 us window.

With the switches open no DC current flows in the resistors except leakage into the amplifier's gates and the switches' junctions, below 0.3 nA at every corner, so the filter passes DC to 0.4% at worst.

Error amplifier
---------------

The amplifier is a five-transistor OTA with a low-pass at each output. M1 (gate inp) drives the diode side md, and M2 (gate inn) drives the output side mo. A rise of inp therefore lowers md and raises mo. R1 and C3 take mo to the port eo, and R2 and C4 take md to ed, with the capacitors to vdd, which is the correction gates' own reference.

.. list-table:: error_amp devices
   :header-rows: 1

   * - Device
     - Type
     - Size
     - Sizing reason
   * - M1, M2
     - sg13_lv_nmos
     - 24 um, 2 um, 6 fingers
     - 32 um2 for an offset sigma of 1.2 mV and less flicker noise, and a low gate voltage over the tail
   * - M3, M4
     - sg13_lv_pmos
     - 100 um, 0.7 um, 20 fingers
     - wide so that md stays at 0.65 V or more at ss
   * - M5a, M5b
     - sg13_lv_nmos
     - 10 um, 0.5 um, 2 fingers
     - two vbi unit devices, 100 uA
   * - R1, R2
     - rhigh
     - 0.5 um, 37 um
     - about 100 kOhm, a pole near 1 MHz with C3 or C4 and the correction gate
   * - C3, C4
     - cap_cmim
     - 25.8 um square
     - 1 pF

The mirror's drain noise reached the splitter's loads through the correction pair at full bandwidth, while the loop needs the pair only up to its crossover near 0.1 to 0.2 MHz. The low-pass cuts that path above about 1 MHz (Design notes, section Offset loop noise and correction range).

The correction pair in the phase splitter (M7, M8) is twice the load, w = 200 um, l = 0.7 um and ng = 20, so at balance each correction device carries about 100 uA with its drain at 1.0 V. M7, on eo, carries the loop's action, and M8 on the diode side is nearly a fixed current. A correction device can only fall to zero current, so in the sign that turns M7 off the range is set by its current. Each correction device adds 101 to 133 fF to a splitter load node. Its gate is the main load on eo and, with R1 and C3, sets the output pole at 0.43 to 0.62 MHz.

The gain is set by headroom. The input sits at the receiver's output common mode while the load nodes sit one PMOS gate-source voltage below vdd (0.66 to 0.86 V). The input pair keeps 0.26 to 0.32 V across drain and source against a saturation voltage of 0.19 to 0.24 V, and its output conductance holds the gain near 24 to 25 dB.

Loop gain
---------

The loop's DC gain is T0 = A G_c, where A is the amplifier's gain from inp - inn to eo - ed and G_c is the gain from eo - ed through the correction pair and the chain back to the receiver output. The loop gain falls at the filter pole f_p and crosses unity near T0 f_p. The closed loop's corner is (1 + T0) f_p and adds to the coupling corner of C_c and R_b in the low cutoff. The amplifier's output pole f_out costs atan(T0 f_p / f_out) of phase margin. The residual output offset is the amplifier's own offset plus the open-loop output offset over (1 + T0).

T0, the phase margin, the low cutoff and the residual offset come from the receiver's signoff benches, which close the loop through every cell. The offset_loop bench prints T0 as the loop gain's magnitude at 10 Hz.

.. list-table:: Loop figures from the signoff benches (.ci/run on a clean clone of da3649b, every cell extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Bench
   * - T0
     - 20.9
     - 12.5
     - 23.9
     - 31.0
     - 19.0
     - offset_loop
   * - Phase margin (deg)
     - 76.3
     - 85.1
     - 72.5
     - 66.8
     - 78.5
     - offset_loop
   * - Low cutoff (kHz)
     - 147
     - 96
     - 216
     - 248
     - 118
     - ac

The residual output offset lies from -5.3 to 4.3 mV at 3 sigma over 30 mismatch samples at tt (offset bench of the same run), and the model puts it at 3.5 mV at 3 sigma at tt.

Simulated figures
-----------------

The block figures are from the xschem netlists of the two cells with the 24 um by 2 um input pair and 1 MOhm filter resistors (schematic, without the wiring that the drawn cells add) on the PDK's models, at the five locked corners, from ``make blocks`` on the cells of commit f930263, with the common-mode sweep from 0.3 V. The loop figures above come from the sign-off run on the extracted cells. ``make blocks`` runs the three testbenches below at every corner and prints the table. Their decks are offset_ota.sp, offset_vos.sp and offset_filt.sp in benches/blocks.

Every testbench drives vbi from a diode-connected unit device (w = 10 um, l = 0.5 um, ng = 2) on an ideal 50 uA. It loads eo and ed each with the gate of a correction device (sg13_lv_pmos, w = 200 um, l = 0.7 um, ng = 20) whose source is at vdd and whose drain is held at 1.0 V. The amplifier's input sits at the receiver's output common mode at the corner, as the levels run (``make levels``) gives it (first row of the table).

``ota``
   Operating point and AC from 1 Hz to 1 GHz, with the input difference split evenly between inp and inn. Gains are read at 1 Hz, and the output pole is where eo falls 3 dB below its 1 Hz gain. An AC drive of 1 GHz on one correction device's drain gives its capacitance. Two DC sweeps of the input common mode from 0.3 to 1.26 V in 5 mV steps, at +1 mV and -1 mV of input difference, give the tail voltage and the gain against common mode. The input range runs from the common mode at which the tail reaches 0.15 V to the highest at which the gain is still 20 dB.

``vos``
   The ``ota`` testbench on the corner's mismatch library, 30 samples with ``.option seed`` 1 to 30. The offset is the input difference at which eo equals ed, from a DC sweep from -30 to 30 mV in 0.2 mV steps.

``filt``
   offset_filter loaded by error_amp with the bias and loads above, outp 50 mV above and outn 50 mV below the common mode. DC with the switches open, AC for the differential pole, and a 3 us transient (1 ns maximum step, Gear integration) in which the inputs rise from 0 V in 10 ns at t = 0 with st high and stb low until 1.5 us. Settling is the time to 99% of the 100 mV difference. The excursion is the largest departure of fp from its level at 1.49 us within 200 ns after the window closes. A second offset_filter, its switches open and its outputs held 100 mV below its inputs, gives the resistor value from its current.

.. list-table:: Simulated figures (make blocks, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Run
   * - Input common mode, receiver output (V)
     - 0.974
     - 0.915
     - 0.908
     - 1.008
     - 0.899
     - ota
   * - DC gain, eo - ed over inp - inn (dB)
     - 24.9
     - 23.6
     - 25.4
     - 25.6
     - 24.3
     - ota
   * - DC gain at 1.0 V input common mode (dB)
     - 24.0
     - 13.6
     - 16.3
     - 25.7
     - 16.9
     - ota
   * - Output pole at eo (MHz)
     - 0.52
     - 0.46
     - 0.65
     - 0.65
     - 0.45
     - ota
   * - eo and ed at balance (V)
     - 0.770
     - 0.699
     - 0.656
     - 0.863
     - 0.791
     - ota
   * - Input pair drain-source voltage (V)
     - 0.239
     - 0.245
     - 0.223
     - 0.271
     - 0.280
     - ota
   * - Input pair saturation voltage (V)
     - 0.183
     - 0.213
     - 0.166
     - 0.169
     - 0.214
     - ota
   * - Correction device current, each (uA)
     - 100.5
     - 92.4
     - 88.7
     - 107.6
     - 100.5
     - ota
   * - Correction device drain capacitance (fF)
     - 107.0
     - 133.9
     - 116.1
     - 101.3
     - 133.1
     - ota
   * - Tail drain-source voltage at 0.9 V input (V)
     - 0.468
     - 0.441
     - 0.426
     - 0.500
     - 0.511
     - ota
   * - Input common-mode range (V)
     - 0.52 to 1.04
     - 0.54 to 0.96
     - 0.57 to 0.98
     - 0.48 to 1.13
     - 0.46 to 0.98
     - ota
   * - Input offset, sigma of 30 samples (mV)
     - 1.00
     - 1.02
     - 1.00
     - 0.99
     - 1.01
     - vos
   * - Filter resistor (kOhm)
     - 978
     - 1068
     - 781
     - 781
     - 1068
     - filt
   * - Filter pole (kHz)
     - 8.0
     - 6.7
     - 11.1
     - 11.1
     - 6.6
     - filt
   * - DC transfer, fp - fn over outp - outn
     - 0.9994
     - 0.9997
     - 0.9999
     - 0.9989
     - 0.9979
     - filt
   * - DC current into outp, switches open (pA)
     - 84
     - 31
     - 24
     - 209
     - 305
     - filt
   * - Settling of fp - fn to 1% (ns)
     - 141
     - 219
     - 182
     - 95
     - 143
     - filt
   * - Peak common-mode excursion of fp at window close (mV)
     - 0.55
     - 0.62
     - 0.78
     - 0.52
     - 0.50
     - filt

Limits
------

The amplifier's DC gain is 23.8 to 25.4 dB at the receiver's output common mode, short of its 26 dB budget (design notes, Budgets), for the headroom reason given above. The loop's DC gain is nevertheless 28 to 45, above the planned window of 5 to 15, because the correction pair carries twice the load, and the filter pole was lowered to 3.3 to 5.6 kHz to keep the crossover and the low cutoff.

At ss_hot the amplifier's gain falls from 23.8 dB at the operating point to 16.0 dB at a 1.0 V input common mode, so an output common mode that drifts up at ss costs loop gain.

The phase margin (67 to 85 degrees) and the low cutoff (96 to 248 kHz) meet the worst-corner budget of 350 kHz, miss the 75 degree budget at ff_cold and ss_cold, and meet the specification's limits of 60 degrees and 500 kHz at every corner. The residual offset of -5.3 to 4.3 mV meets the specification's 30 mV and the 15 mV budget.
