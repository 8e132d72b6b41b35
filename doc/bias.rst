Bias cell
=========

The bias cell sets every current of the receiver from a constant-gm core built around an rppd resistor, so that the gain of each rppd-loaded stage becomes a ratio of rppd resistors. It also passes the external reference current to the error amplifier, biases the replica of the TIA's PMOS, sets the phase splitter's gate reference and times the start-up window. The cell draws 313 uA from its own vdd pin at tt, 364 uA in all with the 50 uA reference.

Ports
-----

The netlist order is ``vdd vss iref en vbn vbi vbp vb st stb``.

.. list-table:: bias
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - iref
     - input
     - 50 uA pushed into the pin, taken by a diode-connected tail unit
   * - en
     - input
     - CMOS static, high enables
   * - vbn
     - output
     - gate of the NMOS tail unit (w = 10 um, l = 0.5 um, ng = 2), constant-gm current near 100 uA
   * - vbi
     - output
     - gate of the error amplifier's tail unit, 50 uA that follows iref
   * - vbp
     - output
     - gate voltage of a diode-connected sg13_lv_pmos (w = 8 um, l = 0.13 um, ng = 2) at 100 uA, constant-gm
   * - vb
     - output
     - phase splitter gate reference, near the VGS of an sg13_lv_nmos (w = 10 um, l = 0.13 um) at 400 uA plus 0.3 V
   * - st, stb
     - output
     - start-up window, st high for about 1.5 us after the supply comes up and after en rises

Constant-gm core
----------------

The core is a beta multiplier. M14 (w = 20 um, l = 1 um, ng = 4) is the diode, M15 is eight times wider with R2 (rppd, w = 1 um, l = 12 um) in its source, and the PMOS pair M16 and M17 (w = 20 um, l = 2 um, ng = 4) mirrors the two branches. Each branch carries 30 uA at tt. M14 runs at a gm/ID near 16, in moderate inversion, where the core current goes roughly as T/R. For a pair in weak or moderate inversion, whose gm goes roughly as I/T, this keeps gm times the rppd load nearly constant. The factor K = 8 makes the voltage across R2 large against the drain-induced shift of M15, whose drain follows vdd. The tail unit current still rises by about 5% from 1.14 to 1.26 V.

Two PMOS mirrors of twice the branch width take the core current to the outputs. M24 feeds M25, a half tail unit (w = 5 um, l = 0.5 um), whose gate is vbn. A tail unit on vbn at 0.25 V of drain-source voltage carries 1.8 times the 60 uA of M25 at tt. M27 (w = 8.2 um, l = 0.5 um, ng = 2) on vbn sinks 100 uA at tt from the replica M28, which is the TIA's PMOS at 1/25 of its width. vbp is M28's gate and drain, so the TIA's gate resistor sees a source of about 1 kOhm.

M30 feeds the splitter reference. Its current passes through R3 (rppd, w = 1 um, l = 15.7 um) into the diode M31 (w = 1.25 um, l = 0.13 um), which runs near the current density of a 10 um device at 400 uA. At tt M31 sits 65 mV above that device, mostly because it is narrow, so R3 drops 0.24 V instead of 0.3 V. vb takes the constant-gm current, so the shift and the VGS follow the splitter pair, which runs from a vbn tail. A shift fed from iref would follow the rppd corner alone. The output resistance at vb is 3.7 to 6.1 kOhm, so the 8 pF of the splitter's start-up load settles within 0.3 us.

Reference input and enable
--------------------------

iref flows through R1 (rppd, w = 1 um, l = 9.7 um) and the switch M5 into M6, a tail unit whose gate is the iref pin. R1 drops 0.13 V, which holds M6's drain near the 0.25 V of the error amplifier's tail, so the tail copies iref within 4%. The pass switch M8 takes the gate voltage to vbi. M10, one finger of M6, draws 29 uA at tt from the PMOS diode M12 (25 fingers of w = 1 um, l = 2 um), which feeds the start-up detector and the window timer at about 1.2 uA a finger.

The en input is buffered into enb and eni by two minimum inverters. With en low, M7 pulls the iref pin to vdd and M5 opens M6's drain, so a reference current pushed from vdd returns to vdd and no current flows to vss. The clamps M9, M13, M18, M19, M22, M26 and M29 turn off the core and its mirrors and drive vbn and vbi to vss and vbp to vdd. M11 opens the iref mirror, and M34 discharges the window capacitor. vb then floats down through R3 and M31. No static current is left, and the supply delivers under 0.25 uA at every corner.

Start-up
--------

M20 (four fingers of M12, about 5 uA) pulls the node sx up, and M21, half of M14, pulls it down. While the core current is below about a third of its operating value, sx is high and M23 pulls the PMOS gate node of the core low, which starts both branches. Once the core runs, sx falls to 20 to 25 mV and M23 is off. The detector needs no clock and acts from iref alone, so the zero-current state cannot persist with en high.

In a scratch variant of the ``tran`` run with M23's gate on enb instead of sx, which is not kept, the cell still started at every corner, because the supply ramp starts the core without the kick and M23 held vpg low against M19 while en was low, drawing 0.17 to 0.38 mA.

Start-up window
---------------

C1 (MIM, 35 by 35 um) is charged by M32 and M33, two fingers of M12 in series. The first inverter (M36, M37, l = 0.5 um) has long channels to limit its crowbar current on the slow edge, and M35, a weak PMOS from vdd, snaps the capacitor to vdd once it switches, so that the slow edge passes through the chain once. Three further inverters give st and stb. M34 holds C1 at vss while en is low, so every rise of en opens a fresh window, and st stays high while the cell is off. During a supply ramp the timer starts charging as soon as the core runs, before the supply reaches 90%, so the window counted from 90% of the supply is about 0.3 us shorter than after an en edge.

Simulated figures
-----------------

All figures come from the xschem netlist of the cell (schematic, with its estimated wire loads) on the PDK's models, at tt (1.2 V, 27 C, mos_tt, res_typ, cap_typ), ss_hot (1.14 V, 85 C, mos_ss, res_wcs, cap_wcs), ss_cold (1.14 V, 0 C, same libraries) and ff_cold (1.26 V, 0 C, mos_ff, res_bcs, cap_bcs). ``make blocks`` runs the three testbenches below at every corner, the mismatch run at tt only, and prints the tables. Their decks are bias_tran.sp, bias_op.sp and bias_mc.sp in benches/blocks.

The testbenches model iref as an ideal 50 uA source from vdd in parallel with 1 MOhm and drive en through 1 kOhm. They load vbn with 1.5 pF, vbi with 50 fF, vb with 8 pF, vbp with 200 kOhm to 1.5 pF and st and stb with 50 fF. A tail unit at 0.25 V of drain-source voltage probes vbn and vbi, a replica PMOS whose drain is forced to vbp probes vbp, and a diode-connected sg13_lv_nmos (w = 10 um, l = 0.13 um) at 400 uA gives the reference for vb. The probes run from their own supply, so the supply currents are those of the cell and the reference source, and they carry no mismatch (mm_ok = 0).

``tran``
   Transient of 20 us with a 5 ns maximum step and Gear integration. vdd ramps from 0 to its corner value in 1 us, en follows vdd, falls at 7 us and rises again at 11 us with 10 ns edges. Steady figures are averages over 19.5 to 20 us, and the same average over 6.5 to 7 us gives the state after the supply ramp. The en-low figures are averages over 10.5 to 10.99 us. A window runs from en crossing half the supply, or from the supply reaching 90%, to st falling through half the supply. Settling runs from the en crossing to the last point outside 2 mV of the final value.

``op``
   Operating point with en tied to vdd, an AC run at 1 kHz with a test current into vb and then into vbp for the output resistances, a DC sweep of the supply from 1.14 to 1.26 V, and a 5 us transient with a 5 ns maximum step that starts from an overdriven core (vpg at 0 V, vcn and vbn at 0.8 V) with the supply already up.

``mc``
   The ``tran`` stimulus at tt with the MOS library switched to mos_tt_mismatch (resistors and capacitors typical), 30 samples with ``.option seed`` 1 to 30.

.. list-table:: Simulated figures (schematic, make blocks)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - vbn tail unit current (uA)
     - 108.8
     - 109.6
     - 80.8
     - 119.1
     - tran, schematic
   * - vbn (V)
     - 0.459
     - 0.499
     - 0.488
     - 0.425
     - tran, schematic
   * - vbi tail unit current (uA)
     - 50.9
     - 50.6
     - 49.4
     - 51.8
     - tran, schematic
   * - vbp replica current (uA)
     - 100.5
     - 97.6
     - 71.9
     - 114.0
     - tran, schematic
   * - vbp (V)
     - 0.605
     - 0.505
     - 0.497
     - 0.704
     - tran, schematic
   * - vb (V)
     - 0.933
     - 0.959
     - 0.924
     - 0.894
     - tran, schematic
   * - VGS of w = 10 um, l = 0.13 um at 400 uA, plus 0.3 V (V)
     - 0.930
     - 0.960
     - 0.991
     - 0.888
     - tran, schematic
   * - vb output resistance (kOhm)
     - 5.6
     - 3.7
     - 6.1
     - 5.5
     - op, schematic
   * - vbp output resistance (kOhm)
     - 0.98
     - 1.09
     - 1.15
     - 0.86
     - op, schematic
   * - vb settling after en rises, 8 pF (us)
     - 0.28
     - 0.24
     - 0.29
     - 0.25
     - tran, schematic
   * - vbp settling after en rises (us)
     - 0.15
     - 0.22
     - 0.22
     - 0.06
     - tran, schematic
   * - st window after en rises (us)
     - 1.67
     - 1.89
     - 1.98
     - 1.44
     - tran, schematic
   * - st window after the supply reaches 90% (us)
     - 1.34
     - 1.59
     - 1.71
     - 1.07
     - tran, schematic
   * - Supply current, en high, in all (uA)
     - 363.7
     - 356.3
     - 289.3
     - 394.6
     - tran, schematic
   * - Supply current, en high, vdd pin (uA)
     - 312.9
     - 305.6
     - 238.6
     - 343.7
     - tran, schematic
   * - Supply current, en low, in all (nA)
     - 85
     - 244
     - 5
     - 108
     - tran, schematic
   * - iref pin above vdd, en low (mV)
     - 25
     - 32
     - 30
     - 18
     - tran, schematic
   * - vbn tail unit current rise, vdd 1.14 to 1.26 V (%)
     - 4.7
     - 5.0
     - 5.4
     - 4.3
     - op, schematic
   * - vbn tail unit current spread over the three starts (nA)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - tran and op, schematic

"In all" counts the reference source with the cell, because it hangs on the same vdd. With en low the cell's vdd pin returns the 50 uA of the reference.

.. list-table:: Operating point (schematic, make blocks)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Core branch current, M14 (uA)
     - 30.3
     - 30.9
     - 23.1
     - 32.7
     - op, schematic
   * - M14 gm/ID (1/V)
     - 15.8
     - 13.1
     - 18.6
     - 17.0
     - op, schematic
   * - M24 and M25 current (uA)
     - 60.3
     - 61.6
     - 45.9
     - 65.1
     - op, schematic
   * - M30 current (uA)
     - 58.0
     - 52.8
     - 43.8
     - 63.6
     - op, schematic
   * - M30 source-drain voltage (V)
     - 0.267
     - 0.181
     - 0.216
     - 0.366
     - op, schematic
   * - R3 drop (V)
     - 0.238
     - 0.241
     - 0.197
     - 0.234
     - op, schematic
   * - R1 drop (V)
     - 0.130
     - 0.144
     - 0.142
     - 0.117
     - op, schematic
   * - M10 current (uA)
     - 29.0
     - 27.4
     - 26.6
     - 31.0
     - op, schematic
   * - M20 current (uA)
     - 4.7
     - 4.4
     - 4.3
     - 5.1
     - op, schematic
   * - sx (mV)
     - 22
     - 23
     - 25
     - 20
     - op, schematic

.. list-table:: Mismatch at tt, 30 samples (schematic, make blocks)
   :header-rows: 1

   * - Figure
     - min
     - mean
     - max
     - sigma
     - Run
   * - vbn tail unit current (uA)
     - 104.1
     - 108.1
     - 112.5
     - 2.5
     - mc, schematic
   * - vbi tail unit current (uA)
     - 49.0
     - 50.9
     - 52.9
     - 1.0
     - mc, schematic
   * - vbp replica current (uA)
     - 91.5
     - 99.4
     - 109.0
     - 4.4
     - mc, schematic
   * - vb (V)
     - 0.918
     - 0.933
     - 0.950
     - 0.008
     - mc, schematic
   * - st window after en rises (us)
     - 1.53
     - 1.68
     - 1.91
     - 0.07
     - mc, schematic
   * - Supply current, en high, in all (uA)
     - 353.4
     - 363.1
     - 371.2
     - 4.1
     - mc, schematic
   * - vbn tail unit current, supply ramp against en edge (nA)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - mc, schematic

The core reaches the same operating point after the supply ramp, after the en edge and from the overdriven start at every corner, and the vbn tail unit currents of the three starts agree to better than 1 pA. sx then sits at 20 to 25 mV, so the start-up path is off at the operating point. In ``mc`` every sample starts after both events.

Corner margins
--------------

The vbn tail unit current at ss_cold, 80.8 uA, is at the bottom of the expected 80 to 130 uA. The core current falls there with the temperature, the 10% higher rppd and the lower supply together.

M30 keeps only 0.18 V across it at ss_hot, at the edge of saturation, and carries 53 uA against 62 uA in M24. vb is 0.959 V there, still inside the 0.8 to 1.0 V range and 1 mV below the VGS of the reference device at 400 uA plus 0.3 V.

vb at ss_cold is 67 mV below the VGS of the reference device at 400 uA plus 0.3 V, because the reference current in vb follows the core. The splitter pair's own VGS falls with its tail current in the same way.
