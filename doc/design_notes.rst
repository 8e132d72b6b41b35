Design notes
============

These notes size the feedforward inverter TIA from its small-signal equations and record the operating levels of the whole receiver. Every figure below is from the schematic netlists (xschem, with estimated wire loads) on the kit's models. The run is named with each figure: ``make levels`` is the levels run of ``receiver/levels.py``, and the bench names are those of ``signoff/rx.toml``.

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

.. list-table:: TIA at tt, code 8 (make levels, schematic)
   :header-rows: 1

   * - Quantity
     - Value
   * - gm1, gm3, gm2 (mS)
     - 10.9, 9.7, 23.0
   * - G_m with gm2' (mS)
     - 41.5
   * - G_ds (mS)
     - 2.51
   * - RF at code 8 (Ohm)
     - 1019
   * - Z_T from equation 1 (Ohm)
     - 938
   * - Z_T simulated at 20 MHz (Ohm)
     - 914
   * - A from the equation
     - 11.9
   * - Loop gain at 1 MHz, tia_loop bench
     - 11.2

Z_T is 0.92 RF. The same equation gives A of 11 to 12.4 over the corners from the levels run, well above the 6 that the Receiver architecture asks for (section Blocks).

Bandwidth
~~~~~~~~~

The closed loop has the time constant

    tau = RF (C_T / (1 + A) + C_f)

where C_T is the capacitance at the input node and C_f the capacitance across RF. M2's drain-gate overlap reaches the input through C_p, so it counts in C_f with the factor k.

.. list-table:: Capacitance budget at tt (make levels, schematic)
   :header-rows: 1

   * - Term
     - Receiver architecture
     - This design (fF)
   * - Photodiode
     - 500
     - 500
   * - Input wire (estimate)
     -
     - 20
   * - C_gs + C_gsol of M1 and M3
     -
     - 69
   * - M2's gate through C_p
     -
     - 139
   * - Inverter input capacitance
     - under 350
     - 208
   * - C_T
     - about 900
     - 728
   * - C_gdol of M1 and M3
     -
     - 30
   * - k C_gdol of M2
     -
     - 70
   * - C_f
     - under 60
     - 100

C_f exceeds the 60 fF of the Receiver architecture (section Capacitance at the TIA), mostly because M2 needs 200 um to carry 2.5 mA at 0.18 V of overdrive. The design answers this with a lower RF (1.0 kOhm at code 8 rather than 1.45 kOhm), so RF C_f is 102 ps (a pole at 1.56 GHz) and tau = 1019 Ohm x (728 / 12.9 + 100) fF = 160 ps, a closed-loop bandwidth of 1.0 GHz. The gain that RF gives up is taken by the splitter and the gain cells. The receiver reaches 879 to 918 MHz over the corners at the trimmed code (ac bench, schematic), against the 600 MHz limit. At code 15 RF rises to 1.5 kOhm and the TIA alone drops to about 0.6 GHz, so a part whose tester reading calls for the top codes loses most of the margin. No corner trims above code 8 in the current runs.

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
     - 124
   * - TIA devices, integrated to 1 GHz (nA rms)
     - 58
     - 63

The TIA is not the largest part of the total. The levels run breaks the input-referred noise down by block.

.. list-table:: Input-referred noise to 1 GHz by block, code 8, nA rms (make levels, schematic)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RF (trim array)
     - 124
     - 126
     - 112
     - 126
   * - Offset loop
     - 124
     - 112
     - 124
     - 130
   * - Splitter pair and loads
     - 85
     - 85
     - 80
     - 86
   * - TIA devices
     - 63
     - 69
     - 63
     - 59
   * - Splitter R_b and R_ref
     - 38
     - 37
     - 32
     - 42
   * - Gain cell 1
     - 36
     - 37
     - 35
     - 36
   * - TIA gate resistor R_G
     - 30
     - 29
     - 25
     - 33
   * - Bias
     - 24
     - 24
     - 22
     - 25
   * - Gain cell 2
     - 17
     - 17
     - 18
     - 16
   * - Total
     - 215
     - 212
     - 205
     - 221

The offset loop contributes as much as RF. Its error amplifier and filter resistors inject noise through the correction pair below the loop's crossover, and the bench integrates from 1 kHz, so that band counts in full. This is the first place to look for noise margin. The levels run also checks that the kit's rppd and rhigh give 4kTR in .noise: the ratio of simulated to expected density is 1.000 for both at every corner.

Junction areas and wire loads
-----------------------------

Every MOS in the schematics leaves as, ad, ps and pd at 0, and the kit's model then computes them from w, ng and its diffusion lengths. The levels run prints them for the TIA devices: M1 has 8.8 um2 of source and 7.6 um2 of drain area and 7.3 fF of drain junction capacitance at tt, M2 has 39.5 and 38.0 um2. The kit's estimated wire load (cparasitic) sits on every node that leaves a cell: 20 fF on the TIA input, 15 fF on its output, 10 fF on each splitter and gain-cell output and on the error amplifier's outputs, and 5 fF on the splitter's gate, the filter nodes and the bias lines.

Operating levels
----------------

The levels run prints each TIA device's overdrive (vgt) and every tail's drain-source voltage against its saturation voltage at the four corners, with 12 uA of photocurrent at code 8. The tables below repeat its main lines.

.. list-table:: Overdrive and tail headroom, V (make levels, schematic)
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - TIA M1 overdrive
     - 0.182
     - 0.179
     - 0.144
     - 0.203
   * - TIA M3 overdrive
     - 0.242
     - 0.245
     - 0.199
     - 0.258
   * - TIA M2 overdrive
     - 0.182
     - 0.189
     - 0.144
     - 0.190
   * - Splitter tail vds / vdsat
     - 0.302 / 0.197
     - 0.295 / 0.229
     - 0.262 / 0.168
     - 0.300 / 0.187
   * - Gain cell 1 tail vds / vdsat
     - 0.326 / 0.197
     - 0.228 / 0.229
     - 0.288 / 0.168
     - 0.408 / 0.187
   * - Gain cell 2 tail vds / vdsat
     - 0.302 / 0.197
     - 0.217 / 0.229
     - 0.266 / 0.168
     - 0.376 / 0.187
   * - Error amplifier tail vds / vdsat
     - 0.280 / 0.160
     - 0.167 / 0.185
     - 0.249 / 0.147
     - 0.369 / 0.149
   * - Output common mode
     - 0.940
     - 0.869
     - 0.934
     - 0.993

Every TIA device keeps 0.14 V or more of overdrive at ss_cold, and the splitter's tail keeps 0.26 V there. The weak corner is ss_hot, where the constant-gm current is highest and the rppd loads are high: the gain-cell tails and the error amplifier's tail sit at the edge of saturation and the output common mode falls to 0.87 V. The receiver still meets every row there, but this is the corner to watch when the loads or currents move.

.. list-table:: Gain of each stage at 20 MHz, code 8 (make levels, schematic)
   :header-rows: 1

   * - Stage
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - TIA (Ohm)
     - 914
     - 1014
     - 1015
     - 820
   * - Phase splitter
     - 1.96
     - 2.00
     - 1.85
     - 1.96
   * - Gain cell 1
     - 2.16
     - 2.15
     - 2.05
     - 2.20
   * - Gain cell 2
     - 2.15
     - 2.14
     - 2.04
     - 2.20

Trim table at ss_cold against tt
--------------------------------

The levels run also takes the 20 MHz transimpedance of all 16 codes at tt and at ss_cold. Relative to code 8, the two tables differ by 0.127 dB at most (at code 15), against half the smallest step at tt, 0.154 dB. The unit switch (PMOS w = 20 um, NMOS w = 6 um) is 2.2% of its unit at tt and 5.1% at ss_cold. The shipped table, from the array's law, lies within 0.15 dB of the tt table at every code.

Temperature drift after trim
----------------------------

A part is trimmed once at the tester condition (1.2 V, 27 C) and keeps its code over supply and temperature. The trim bench does the same at each process corner. The slow part reads 79.18 dBOhm at code 8 on the tester, takes code 5, and then gives 78.25 dBOhm at ss_hot and 76.78 dBOhm at ss_cold (trim bench, schematic). The 1.3 dB drop toward cold comes from the gain cells and splitter, whose tail currents follow the bias core's current. That current falls at cold (the tail unit carries 81 uA at ss_cold against 109 uA at tt), while the pairs' transconductance does not fully track it. The gain row holds with 0.28 dB to spare at ss_cold, the smallest margin of the receiver.

Levels run output
-----------------

The full output of ``make levels`` on these schematics, as run for these notes:

.. literalinclude:: levels.txt
   :language: none
