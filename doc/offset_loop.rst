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

Each output line passes through an rhigh resistor (w = 0.5 um, l = 25 um, b = 7, 663 kOhm at tt) to fp or fn. Two 5 pF MIM capacitors (57.7 um square) connect fp to fn, turned over against each other so that both nodes carry the same bottom-plate parasitic. The differential pole is 1/(2 pi 2R C) with C = 10 pF, 11.9 kHz at tt and 8.2 to 16.6 kHz over the corners. The common mode sees only the wiring and the amplifier's gates, so it follows the output at once.

A PMOS switch (w = 2 um, l = 0.13 um) across each resistor is closed by stb during the start-up window. An NMOS of the same size in parallel, driven by st, barely conducts at the 1 V level. It is there because its gate edge offsets the PMOS feedthrough when the window closes. A scratch run of the filt testbench at tt with a minimum-width NMOS in its place showed fp rising by 14 mV as the window closed, against 0.3 mV with the matched device. That run measured only the rise and is not kept. The filt run of ``make blocks`` takes the excursion in either direction, 1.9 to 2.5 mV with the matched device, and it is common to fp and fn. With the switches closed, fp - fn settles to 1% of a 100 mV input difference within 250 ns, well inside the 1.5 us window.

With the switches open no DC current flows in the resistors except leakage into the amplifier's gates and the switches' junctions, below 0.2 nA at every corner, so the filter passes DC to 0.05%.

Error amplifier
---------------

The amplifier is a five-transistor OTA. M1 (gate inp) drives the diode side ed, and M2 (gate inn) drives the output side eo. A rise of inp therefore lowers ed and raises eo.

.. list-table:: error_amp devices
   :header-rows: 1

   * - Device
     - Type
     - w, l, ng
     - Sizing reason
   * - M1, M2
     - sg13_lv_nmos
     - 4 um, 2 um, 2
     - 8 um2 keeps the pair's offset sigma near 2.4 mV, l = 2 um for gain with 0.4 V of drain-source voltage
   * - M3, M4
     - sg13_lv_pmos
     - 100 um, 0.7 um, 20
     - wide so that ed stays at 0.66 V or more at ss
   * - M5a, M5b
     - sg13_lv_nmos
     - 10 um, 0.5 um, 2
     - two vbi unit devices, 100 uA

The correction pair in the phase splitter (M7, M8) copies the load, w = 100 um, l = 0.7 um and ng = 20, so at balance each correction device carries about the load's current, 40 to 50 uA with its drain at 1.0 V. A correction device can only fall to zero current, so the range on either side of balance is set by that current. With the pair at w = 50 um the offset signoff bench left three of 30 samples at 30 to 53 mV of residual offset. That run is not kept. Each correction device adds 46 to 57 fF to a splitter load node, which the splitter's bandwidth budget must include. The correction device's gate is the main load on eo and sets the output pole at 3.3 to 4.6 MHz.

The gain is set by headroom. The input sits at the receiver's output common mode while the load nodes sit one PMOS gate-source voltage below vdd (0.66 to 0.87 V). The input pair therefore keeps only 0.40 to 0.53 V across drain and source against a saturation voltage of 0.29 to 0.37 V, and its output conductance holds the gain near 24 dB. A shorter pair raises the threshold and the headroom but loses more in output conductance, and a wider load lowers ed's drop only slowly. The sizes came from a scratch sweep of both lengths and widths at the four corners, which is not kept.

Loop gain
---------

The loop's DC gain is T0 = A G_c, where A is the amplifier's gain from inp - inn to eo - ed and G_c is the gain from eo - ed through the correction pair and the chain back to the receiver output. The loop gain falls at the filter pole f_p and crosses unity near T0 f_p. The closed loop's corner is (1 + T0) f_p and adds to the coupling corner of C_c and R_b in the low cutoff. The amplifier's output pole f_out costs atan(T0 f_p / f_out) of phase margin, about 1 degree at tt. The residual output offset is the amplifier's own offset plus the open-loop output offset over (1 + T0).

T0, the phase margin, the low cutoff and the residual offset come from the receiver's signoff benches, which close the loop through every cell. The offset_loop bench gives T0 = 7.2 at tt as the loop gain's magnitude at 10 Hz. With A = 24.1 dB (16.0) from the ota run, G_c is 0.45 at tt.

.. list-table:: Loop figures from the signoff benches (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
   * - Phase margin (deg)
     - 91.5
     - 92.3
     - 92.5
     - 90.5
     - offset_loop, schematic
   * - Low cutoff (kHz)
     - 197
     - 153
     - 135
     - 282
     - ac, schematic

The residual output offset is 18.9 mV at 3 sigma over 30 mismatch samples at tt (offset bench, schematic). The amplifier's own offset is 7.1 mV at 3 sigma at tt, so most of the residual offset is the open-loop output offset over (1 + T0).

Simulated figures
-----------------

The block figures are from the xschem netlists of the two cells (schematic, with the estimated wire loads) on the PDK's models, at tt (1.2 V, 27 C, mos_tt, res_typ, cap_typ), ss_hot (1.14 V, 85 C, mos_ss, res_wcs, cap_wcs), ss_cold (1.14 V, 0 C, same libraries) and ff_cold (1.26 V, 0 C, mos_ff, res_bcs, cap_bcs). ``make blocks`` runs the three testbenches below at every corner and prints the table. Their decks are offset_ota.sp, offset_vos.sp and offset_filt.sp in benches/blocks.

Every testbench drives vbi from a diode-connected unit device (w = 10 um, l = 0.5 um, ng = 2) on an ideal 50 uA. It loads eo and ed each with the gate of a correction device (sg13_lv_pmos, w = 100 um, l = 0.7 um, ng = 20) whose source is at vdd and whose drain is held at 1.0 V. The amplifier's input sits at the receiver's output common mode at the corner, as the levels run (``make levels``) gives it (first row of the table).

``ota``
   Operating point and AC from 1 Hz to 1 GHz, with the input difference split evenly between inp and inn. Gains are read at 1 Hz, and the output pole is where eo falls 3 dB below its 1 Hz gain. An AC drive of 1 GHz on one correction device's drain gives its capacitance. Two DC sweeps of the input common mode from 0.5 to 1.26 V in 5 mV steps, at +1 mV and -1 mV of input difference, give the tail voltage and the gain against common mode. The input range runs from the common mode at which the tail reaches 0.15 V to the highest at which the gain is still 20 dB.

``vos``
   The ``ota`` testbench on the corner's mismatch library (mos_tt_mismatch, mos_ss_mismatch, mos_ff_mismatch), 30 samples with ``.option seed`` 1 to 30. The offset is the input difference at which eo equals ed, from a DC sweep from -30 to 30 mV in 0.2 mV steps.

``filt``
   offset_filter loaded by error_amp with the bias and loads above, outp 50 mV above and outn 50 mV below the common mode. DC with the switches open, AC for the differential pole, and a 3 us transient (1 ns maximum step, Gear integration) in which the inputs rise from 0 V in 10 ns at t = 0 with st high and stb low until 1.5 us. Settling is the time to 99% of the 100 mV difference. The excursion is the largest departure of fp from its level at 1.49 us within 200 ns after the window closes. A second offset_filter, its switches open and its outputs held 100 mV below its inputs, gives the resistor value from its current.

.. list-table:: Simulated figures (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Input common mode, receiver output (V)
     - 0.940
     - 0.869
     - 0.934
     - 0.993
     - ota, schematic
   * - DC gain, eo - ed over inp - inn (dB)
     - 24.1
     - 24.1
     - 23.9
     - 23.9
     - ota, schematic
   * - DC gain at 1.0 V input common mode (dB)
     - 23.2
     - 20.7
     - 21.9
     - 23.9
     - ota, schematic
   * - Output pole at eo (MHz)
     - 4.05
     - 3.31
     - 4.30
     - 4.57
     - ota, schematic
   * - eo and ed at balance (V)
     - 0.778
     - 0.711
     - 0.662
     - 0.869
     - ota, schematic
   * - Input pair drain-source voltage (V)
     - 0.482
     - 0.526
     - 0.397
     - 0.485
     - ota, schematic
   * - Input pair saturation voltage (V)
     - 0.322
     - 0.367
     - 0.294
     - 0.303
     - ota, schematic
   * - Correction device current, each (uA)
     - 45.1
     - 39.8
     - 40.7
     - 49.9
     - ota, schematic
   * - Correction device drain capacitance (fF)
     - 47.9
     - 56.7
     - 51.6
     - 45.7
     - ota, schematic
   * - Tail drain-source voltage at 0.9 V input (V)
     - 0.265
     - 0.207
     - 0.239
     - 0.310
     - ota, schematic
   * - Input common-mode range (V)
     - 0.75 to 1.09
     - 0.82 to 1.01
     - 0.78 to 1.03
     - 0.69 to 1.16
     - ota, schematic
   * - Input offset, sigma of 30 samples (mV)
     - 2.36
     - 2.38
     - 2.36
     - 2.35
     - vos, schematic
   * - Filter resistor (kOhm)
     - 663
     - 724
     - 882
     - 529
     - filt, schematic
   * - Filter pole (kHz)
     - 11.9
     - 9.9
     - 8.2
     - 16.6
     - filt, schematic
   * - DC transfer, fp - fn over outp - outn
     - 0.9998
     - 0.9999
     - 0.9999
     - 0.9995
     - filt, schematic
   * - DC current into outp, switches open (pA)
     - 74
     - 29
     - 20
     - 187
     - filt, schematic
   * - Settling of fp - fn to 1% (ns)
     - 150
     - 248
     - 200
     - 96
     - filt, schematic
   * - Peak common-mode excursion of fp at window close (mV)
     - 2.25
     - 2.51
     - 2.31
     - 1.89
     - filt, schematic

Limits
------

The amplifier's DC gain is 23.9 to 24.1 dB at the receiver's output common mode, short of the 26 to 32 dB target, for the headroom reason given above. T0 is 7.2 at tt, inside the window of 5 to 15 that the Receiver architecture gives (section Offset loop and low cutoff).

The input range ends at 1.01 V at ss_hot, 1.03 V at ss_cold and 1.09 V at tt rather than 1.1 V, because the pair leaves saturation there. The receiver output sits more than 90 mV below those ends. A splitter or gain-cell common mode that drifts up at ss still costs loop gain, because T0 follows A, and at ss_hot A falls by 3.4 dB between the operating point and 1.0 V.

The phase margin and the low cutoff meet both the worst-corner budgets of the Receiver architecture (section Budgets), 75 degrees and 350 kHz, and the specification's limits, 60 degrees and 500 kHz. The residual offset of 18.9 mV meets the specification's 30 mV but not the 15 mV typical budget.
