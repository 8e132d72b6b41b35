alfa-photon receiver front end
==============================

alfa-photon is an optical receiver front end in IHP SG13G2 for a short-reach link at 1 Gb/s NRZ. It converts the current of an on-chip 850 nm photodiode into a differential signal of 78 dBOhm for a clock-and-data-recovery (CDR) input on the same chip. A 4-bit trim word sets the gain in production, and the trim procedure in receiver/trim.py is the program that the tester runs to choose the code. The core uses sg13_lv devices only, from one supply of 1.14 to 1.26 V over 0 to 85 C.

Block diagram
-------------

::

                 trim3..trim0
                      |
                +-trim_array-+
                |   (RF)     |         C_c
    iin --+-----+----tia-----+-- vtia --||--+ gp
          |     (M2 gate via C_p)           |  phase_splitter --> gain_cell --> gain_cell --+--> outp, outn
      photodiode          vb --R_b---------+ gn (R_ref, C_ref) ^                           |    (CDR input)
      0.5 pF                                                   | correction pair           |
                                                               +---- error_amp <-- offset_filter
                 bias (iref, en): tails, M2 replica, vb, start-up window

The input stage is a feedforward inverter TIA. Two NMOS devices, one of them the feedforward device, have their gates on the input node, and the PMOS's gate is coupled to it through a MIM capacitor and biased from a replica. The feedforward NMOS carries part of the bias, so more current flows in the PMOS and raises its gm. A cascode on the PMOS keeps its gate-drain overlap off the feedback path. The feedback resistor RF is the rppd trim array. A phase splitter turns the TIA output into a differential signal against an RC-filtered copy of itself, and two resistively loaded gain cells, band-limited by MIM capacitors across their outputs, drive the outputs. An offset loop senses the outputs through an RC filter and a five-transistor error amplifier and steers a correction current into the splitter's loads, which removes the DC of the photocurrent and the offsets. A constant-gm bias cell sets every current from the external reference and opens a short start-up window after the supply comes up and after enable rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - iin
     - input
     - 0.55 to 0.69 V DC
     - photodiode anode, the photocurrent flows into the pin
   * - outp, outn
     - output
     - common mode 0.94 to 1.05 V
     - differential output to the CDR input, outp rises with light
   * - trim3 to trim0
     - input
     - CMOS static
     - gain trim, trim3 is the MSB, a higher code gives more gain
   * - en
     - input
     - CMOS static
     - high enables the receiver
   * - iref
     - input
     - 50 uA into the pin
     - reference current
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - one supply for the whole receiver

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 85 C
   * - Photodiode
     - 0.5 pF, cathode at vdd, mean current 12 uA in the benches
   * - Data
     - 1 Gb/s NRZ, 125 ps edges (100 ps from 10 to 90%)
   * - Output load
     - the CDR input, 80 fF on each output
   * - Reference current
     - 50 uA, fed through 1 MOhm in the benches
   * - Trim word and enable
     - static CMOS levels

Electrical characteristics
--------------------------

The figures are from the ``signoff run signoff/rx.toml`` of ``.ci/run`` on a clean clone of commit da3649b, at the five corners of the specification: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, high-resistance passives), ss_cold (1.14 V, 0 C, low-resistance passives), ff_cold (1.26 V, 0 C, low-resistance passives) and ff_hot (1.14 V, 85 C, high-resistance passives). Each process corner is trimmed once at the tester condition (1.2 V, 27 C) and keeps its code at its own supply and temperature, so the gain figures include the drift after trim. Min and max are over the five corners and Typ is tt. The Source column says where a figure comes from. Extracted means that every leaf cell is simulated from its extracted layout, with estimated loads on the wires between cells only, and model means the Python model, fitted to block runs of the extracted cells at the same corner.

.. list-table:: Electrical characteristics, after trim
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Trim code chosen on the tester
     - 8
     - 10
     - 10
     - 
     - trim bench, extracted
   * - Differential transimpedance at 20 MHz (dBOhm)
     - 77.95
     - 78.01
     - 78.20
     - 76.5 to 79.5
     - trim bench, extracted
   * - -3 dB bandwidth (MHz)
     - 755.7
     - 856.4
     - 1024.0
     - 600 or more
     - ac bench, extracted
   * - -3 dB bandwidth over the codes that 3 sigma of mismatch reaches, at one sigma of 0.55 dB (MHz)
     - 619.5
     - 698.1
     - 875.2
     - 600 or more (project row)
     - ac bench, extracted
   * - Low cutoff (kHz)
     - 95.8
     - 147.1
     - 247.7
     - 500 or less
     - ac bench, extracted
   * - Input-referred noise, 1 kHz to 1 GHz (nA rms)
     - 164.3
     - 164.3
     - 180.0
     - 250 or less
     - noise bench, extracted
   * - Residual output offset, 3 sigma over 30 samples at tt (mV)
     - 
     - -5.3 to 4.3
     - 
     - within 30
     - offset bench, extracted
   * - PRBS7 eye height at 20 uApp (mV)
     - 154.2
     - 155.8
     - 159.0
     - 100 or more
     - eye bench, extracted
   * - PRBS7 eye width at 20 uApp (UI)
     - 0.99
     - 0.99
     - 1.00
     - 0.6 or more
     - eye bench, extracted
   * - PRBS7 bits in error at code 8 (of 254)
     - 0
     - 0
     - 0
     - 0
     - function bench, extracted
   * - Supply power (mW)
     - 
     - 10.97
     - 
     - 16 or less at tt
     - power bench, extracted
   * - TIA loop phase margin, worst of 16 codes (deg)
     - 54.7
     - 54.9
     - 57.6
     - 45 or more
     - tia_loop bench, extracted
   * - Offset loop phase margin (deg)
     - 66.8
     - 76.3
     - 85.1
     - 60 or more
     - offset_loop bench, extracted
   * - Settling after power-up and after enable (us)
     - 3.0
     - 8.7
     - 12.8
     - 20 or less
     - startup bench, extracted
   * - Trim array against the shipped steps (dB)
     - 0.10
     - 0.14
     - 0.17
     - 0.3 or less
     - table bench, extracted
   * - Trim yield over process and mismatch at tt, estimate (%)
     - 
     - 99.95
     - 
     - 99.9 or more
     - model bench at tt on 40 mismatch seeds, model
   * - Sensitivity at BER 1e-12, 3 sigma offset as threshold error (uApp)
     - 3.53
     - 3.53
     - 3.86
     - 3 or less (stretch)
     - model bench, model
   * - Sensitivity at BER 1e-12 without offset (uApp)
     - 2.62
     - 2.68
     - 3.01
     - 
     - model bench, model
   * - Noise of the model against the transistors (%)
     - 0.40
     - 1.37
     - 1.37
     - 15 or less
     - model bench, model and extracted
   * - Bandwidth of the model against the transistors (%)
     - 0.20
     - 1.48
     - 1.60
     - 5 or less (project row)
     - model bench, model and extracted
   * - Gain spread over process before trim, 3 sigma (dB)
     -
     - 2.36
     -
     -
     - model bench at tt, model
   * - Gain spread over process after trim, 3 sigma (dB)
     -
     - 0.40
     -
     -
     - model bench at tt, model

The stretch sensitivity of 3 uApp is not met after three recorded attempts. The model's figure is 3.53 to 3.86 uApp, with 2.62 to 3.01 uApp of it from the noise and intersymbol interference and the rest from the residual offset taken as an error of the decision threshold (design notes, Sensitivity). It was 3.45 to 3.80 uApp before the gain cells' band limit was cut to hold the bandwidth over the trim spread.

The bandwidth over the codes that 3 sigma of mismatch reaches takes one sigma of 0.55 dB, below the design's 0.71 dB over 120 mismatch seeds, so a part 3 sigma low may trim one code higher than the span shows: code 15 at ss_hot reads 572.3 MHz (ac bench, extracted; design notes, Bandwidth over the trim spread, with the run).

.. image:: transimpedance.png
   :alt: differential transimpedance against frequency at the five corners

Differential transimpedance at the trimmed code at the five corners, from the ac bench (extracted), run again with ``signoff sim signoff/rx.toml ac`` after the bench kept the trimmed code's response apart from the other codes it reads, with the same figures as the run above. The rise of 0.8 to 2.0 dB at 0.35 to 0.60 MHz comes from the offset loop. There its loop gain has fallen to about 0.3 with a phase near -130 degrees, so 1 + T is smaller than 1. Its effect on long runs of equal bits is recorded in the design notes (Baseline wander): about 6 mV of droop over 72 bits and no bit in error.

.. image:: noise_density.png
   :alt: input-referred noise density at the five corners

Output noise density of the noise bench over the 20 MHz transimpedance (extracted). Inside the passband this is the input-referred noise current density. Below about 1 MHz the offset loop removes signal and not all of its own noise, so the curve there is not an input noise that a photocurrent would meet.

.. image:: eye.png
   :alt: PRBS7 eye at 20 uApp at the worst corner

The PRBS7 eye at 20 uApp at the corner with the lowest eye height, from the eye bench (extracted).

.. image:: gain_spread.png
   :alt: gain over process before and after trim

Gain over 20000 process samples at tt, before trim at code 8 and after the trim procedure, from the model (``make records``). 4 of the 20000 samples need a correction beyond the trim table and are rejected by the procedure. They are left out of the after-trim histogram. With the kit's mismatch added, the model bench's trim yield at tt is 99.95%. It takes the sigma of 40 mismatch seeds, 0.53 dB, which reads low, so it is an estimate and not a bound: with the 0.71 dB of 120 seeds the model gives 99.77% (design notes, Gain over process and trim yield).

.. image:: ber.png
   :alt: bit error ratio against input amplitude

Bit error ratio against the peak-to-peak input current at ss_cold, the corner with the highest sensitivity, from the model (``make records``), with and without the residual offset as a threshold error.

Trim procedure
--------------

The offset loop and the splitter's reference remove DC, so the gain is measured in AC with a tester's sources and a differential amplitude measurement. The procedure is ``receiver.trim.trim(measure)``.

1. Set the trim word to code 8, enable the receiver, supply 1.2 V at 27 C and a mean photocurrent of 12 uA.
2. Apply a 20 MHz sinusoidal input current of 5 uA amplitude, measure the amplitude of v(outp) - v(outn) in volts, then repeat at 10 uA. ``measure`` is the tester's function that does this for a given amplitude in amperes.
3. The procedure takes the gain from the difference of the two readings, so that a fixed error of the measurement drops out, compares it with the shipped table of relative steps (receiver/trim_table.csv, written by ``python3 -m receiver.trim --table``) and returns the code whose predicted gain lies nearest 78 dBOhm.
4. Program the returned code into trim3 to trim0.

.. list-table:: Inputs and outputs of receiver.trim.trim
   :header-rows: 1

   * - Item
     - Description
   * - measure
     - callable, amplitude in A to differential output amplitude in V, called at 5e-6 and 10e-6
   * - table
     - optional 16 relative steps in dB, increasing with the code; the shipped table by default
   * - TrimResult.code
     - the code to program, 0 to 15
   * - TrimResult.gain_dbohm
     - the measured gain at code 8
   * - TrimResult.predicted_dbohm
     - the gain that the table predicts at the chosen code
   * - TrimResult.reading_low_v, reading_high_v
     - the two readings

The procedure raises ``TrimError`` and returns no code when a reading is missing, not a number, not finite or not positive, when the two readings differ from the ratio of the drive amplitudes (2) by more than 0.1, which points to a unit slip or a clipped output, and when the correction lies beyond the span of the table, which rejects the part. A table that is missing, garbled or not increasing is refused in the same way.

The trim bench runs this procedure on the transistor receiver at every corner. The trim table row holds the drawn array's 16 steps at the tester condition within 0.17 dB of the shipped table at every corner (trim bench, extracted), half a step is about 0.15 dB.

Two-lane trim
~~~~~~~~~~~~~

In the two-lane receiver one code serves both lanes, and the procedure is ``receiver.trim.trim_two_lanes(measure_a, measure_b)``. Both lanes are enabled, as they ship, and each lane is read as in steps 1 and 2 above. Each lane's gain at code 8 is taken from its two readings, and the procedure returns the code that minimises the larger of the two lanes' predicted errors from 78 dBOhm, the lower code on a tie. It raises ``TrimError`` and returns no code when a reading of either lane fails the checks above (the message names the lane), when the lanes' gains at code 8 differ by more than 0.8 dB, and when no code brings both lanes within 1.5 dB of 78 dBOhm. The result ``TwoLaneTrim`` holds the code, both lanes' gains at code 8 and at the chosen code, and the four readings.

The gain2 bench runs this procedure on the two-lane transistor receiver at every corner, with both lanes driven at once. Both lanes read 78.17 to 78.39 dBOhm after trim (design notes, Two-lane receiver, with the run).

Layout
------

Every leaf cell is drawn in Magic: the TIA, the trim array and the phase splitter, the gain cell, the offset filter, the error amplifier and the bias cell. Each passes DRC with no error and matches its schematic in LVS (``signoff run signoff/input_core.toml`` and ``signoff run signoff/output_stage.toml``), and the receiver's benches above simulate their extracted netlists. The cells take 38,200 um2 in all, with the gain cell counted twice (output_stage run of the same .ci/run).

.. image:: layout.png
   :alt: tia, trim_array, phase_splitter, gain_cell, offset_filter, error_amp and bias as drawn

.. list-table:: Drawn cells (signoff/input_core.toml, extracted)
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - tia
     - 2036
     - 118
   * - trim_array
     - 4781
     - 314
   * - phase_splitter
     - 6023
     - 374
   * - bias
     - 9623
     - 701

The wires between cells are not drawn. The benches give each net between cells an estimated wire load.
