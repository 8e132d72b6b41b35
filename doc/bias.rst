Bias cell
=========

The bias cell sets every current of the receiver from a constant-gm core whose gm-setting devices have the length of the signal pairs and the current density of the splitter's pair, so that each pair's gm times its rppd load holds over temperature and supply after trim. It also passes the external reference current to the error amplifier, biases the replica of the TIA's PMOS, sets the phase splitter's gate reference and times the start-up window. The cell draws 956 uA from its own vdd pin at tt, 1007 uA in all with the 50 uA reference.

The two-lane receiver splits this cell into a shared core (bias_core) and a leg for each lane (bias_leg), which are described in the design notes (Two-lane receiver).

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
     - gate of the NMOS tail unit (w = 10 um, l = 0.5 um, ng = 2), near 100 uA at tt, set so that the pairs' gm times their loads holds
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

The core is a beta multiplier. M14 (w = 14.4 um, l = 0.13 um, ng = 12) is the diode and carries 325 uA at tt, which is 22 uA/um at a gm/ID near 9.7, the length of the signal pairs and near the 25 uA/um of the splitter's pair. The gain-cell pairs, widened for their tails' headroom, run at 12.5 uA/um, so their gm follows the core's as a ratio that moves slightly with temperature, and the drift table below includes it. M15 is eight times wider with R2 in its source, and the PMOS pair M16 and M17 (w = 240 um, l = 2 um, ng = 48) mirrors the two branches. The core runs at six times the current that the outputs take so that M14's area holds down the mismatch of a short device. A core at a sixth of the size gave a vbn tail unit current sigma of 11.9 uA over the 30 samples of the ``mc`` run, and this one gives 7.2 uA, against 2.5 uA for the former long-channel core.

The kit draws one length and threshold mismatch per instance, so six parallel instances of M14 and of M15 brought that sigma down further, to 4.1 uA. They are not used, because with them the receiver's operating point failed to converge (``Transient op failed, timestep too small`` after gmin and source stepping) in 6 of 35 runs of the 16-code trim table over the process corners and the ends of the ranges. With one instance each, none of the 35 failed.

The core sets gm14 R2 by the ratio K alone to first order, and a pair at the same length, current density and drain voltage has the same gm per unit width. In the receiver the splitter pair's gm follows M14's, and the gain-cell pairs' follows it at a lower density. The core's own gm14 R2 still falls by about 2.5% from 27 to 85 C, because the short devices are not square-law, so R2 is rppd (w = 6 um, l = 9.95 um) in parallel with R5 (rhigh, w = 6 um, l = 5.23 um), which takes a quarter of its conductance. The negative TC of rhigh raises the core current toward hot by what the pairs' gm lacks. In a variant with rppd alone, which is not kept, the 20 MHz transimpedance at tt fell by 0.8 to 1.0 dB from the tester condition to 85 C. The rhigh share also narrows the spread of the untrimmed gain over the passive corners, from 3.9 dB to 0.9 dB at code 8.

M15's drain would follow vdd, and at l = 0.13 um its drain-induced shift would move the core current by several percent over the supply range. M44 (w = 120 um, l = 1 um, ng = 24), a cascode with its gate on vcn, holds that drain at 0.13 V, which is at the edge of saturation (vdsat 0.14 V at tt).

Tail reference
--------------

M24 (w = 40 um, l = 2 um, ng = 8) takes 1/6 of the core current, 54 uA at tt, to M25, a half tail unit (w = 5 um, l = 0.5 um), whose gate is vbn. A diode-connected M25 would sit at a fixed drain voltage while the gain cells' tails sit one pair VGS below their inputs, which are one load drop below vdd. Their drain voltage rises with the supply, and their current with it. M25's drain nt is therefore held one pair VGS below vc by M45 (w = 2.2 um, l = 0.13 um, at M14's density), with vbn on its drain. vc sits 0.2 V below vdd, the drop of R4 (rppd, w = 1 um, l = 12 um) with the current of M46, 1/6 of M14. vbn then falls as the supply rises by about what a gain cell's tail gains from its drain. The splitter's tail sits one pair VGS below vb, which does not follow the supply, so its current falls by about 2% over the supply range. The gain cells are two of the three stages, and the net gain holds (see the drift table below).

M27 (w = 8.5 um, l = 0.5 um, ng = 2) on vbn sinks 100 uA at tt from the replica M28, which is the TIA's PMOS at 1/25 of its width. vbp is M28's gate and drain, so the TIA's gate resistor sees a source of about 1 kOhm.

M30 (w = 40 um, l = 2 um, ng = 8) feeds the splitter reference. Its current passes through R3 (rppd, w = 1 um, l = 18.2 um) into the diode M31 (w = 1.25 um, l = 0.13 um), which runs near the current density of a 10 um device at 400 uA. At tt M31 sits 53 mV above that device, mostly because it is narrow, so R3 drops 0.25 V instead of 0.3 V. vb takes the core current, so the shift and the VGS follow the splitter pair, which runs from a vbn tail. A shift fed from iref would follow the rppd corner alone. The output resistance at vb is 3.5 to 7.0 kOhm, so the 8 pF of the splitter's start-up load settles within 0.4 us.

Gain drift after trim
---------------------

A part is trimmed once at the tester condition (1.2 V, 27 C) and keeps its code over 1.14 to 1.26 V and 0 to 85 C. ``python3 -m receiver.drift`` takes the receiver's 20 MHz transimpedance at code 8 at the tester condition and at the four ends of the ranges, for every process corner with the passives it is judged with, and fails on a drift beyond 0.8 dB or on a missing value. The figures below are from the schematic netlists.

.. list-table:: Drift of the 20 MHz transimpedance at code 8 from the tester condition, dB (receiver.drift, schematic)
   :header-rows: 1

   * - Process, passives
     - At 1.2 V, 27 C (dBOhm)
     - 1.14 V, 0 C
     - 1.26 V, 0 C
     - 1.14 V, 85 C
     - 1.26 V, 85 C
   * - tt, typ
     - 78.88
     - +0.042
     - +0.066
     - -0.004
     - +0.011
   * - ss, wcs
     - 78.99
     - +0.064
     - -0.024
     - +0.127
     - +0.073
   * - ss, bcs
     - 79.79
     - +0.020
     - +0.048
     - +0.240
     - -0.019
   * - ff, wcs
     - 79.31
     - -0.098
     - +0.171
     - -0.113
     - +0.118
   * - ff, bcs
     - 79.63
     - +0.021
     - +0.174
     - -0.239
     - -0.130
   * - sf, typ
     - 79.14
     - +0.026
     - +0.037
     - +0.072
     - +0.029
   * - fs, typ
     - 78.96
     - +0.029
     - +0.117
     - -0.096
     - +0.006

The former core, with M14 and M15 at l = 1 um near a gm/ID of 16 and a diode-connected M25, drifted by up to 1.40 dB in the same command (-1.37 dB for ss with wcs passives at 1.14 V and 0 C, +1.40 dB at 1.26 V and 85 C), about half of it from the supply, through the core and the gain cells' tails.

Reference input and enable
--------------------------

iref flows through R1 (rppd, w = 1 um, l = 9.7 um) and the switch M5 into M6, a tail unit whose gate is the iref pin. R1 drops 0.13 V, which holds M6's drain near the 0.25 V of the error amplifier's tail, so the tail copies iref within 4%. The pass switch M8 takes the gate voltage to vbi. M10, one finger of M6, draws 29 uA at tt from the PMOS diode M12 (25 fingers of w = 1 um, l = 2 um), which feeds the start-up detector and the window timer at about 1.2 uA a finger.

The en input is buffered into enb and eni by two minimum inverters. With en low, M7 pulls the iref pin to vdd and M5 opens M6's drain, so a reference current pushed from vdd returns to vdd and no current flows to vss. The clamps M9, M13, M18, M19, M22, M26 and M29 turn off the core, its cascode, M46 and the mirrors, and drive vbn and vbi to vss and vbp to vdd. M11 opens the iref mirror, and M34 discharges the window capacitor. vb then floats down through R3 and M31. No static current is left, and the supply delivers under 0.3 uA at every corner.

Start-up
--------

M20 (four fingers of M12, about 5 uA) pulls the node sx up, and M21, 1/24 of M14, pulls it down. While the core current is below about a third of its operating value, sx is high and M23 pulls the PMOS gate node of the core low, which starts both branches. Once the core runs, sx falls to 40 to 65 mV and M23 is off. The detector needs no clock and acts from iref alone, so the zero-current state cannot persist with en high.

With the former long-channel core, in a scratch variant of the ``tran`` run with M23's gate on enb instead of sx, which is not kept, the cell still started at every corner, because the supply ramp starts the core without the kick and M23 held vpg low against M19 while en was low, drawing 0.17 to 0.38 mA.

Start-up window
---------------

C1 (MIM, 35 by 35 um) is charged by M32 and M33, two fingers of M12 in series. The first inverter (M36, M37, l = 0.5 um) has long channels to limit its crowbar current on the slow edge, and M35, a weak PMOS from vdd, snaps the capacitor to vdd once it switches, so that the slow edge passes through the chain once. Three further inverters give st and stb. M34 holds C1 at vss while en is low, so every rise of en opens a fresh window, and st stays high while the cell is off. During a supply ramp the timer starts charging as soon as the core runs, before the supply reaches 90%, so the window counted from 90% of the supply is about 0.3 us shorter than after an en edge.

Simulated figures
-----------------

All figures come from the xschem netlist of the cell (schematic) on the PDK's models, at tt (1.2 V, 27 C, mos_tt, res_typ, cap_typ), ss_hot (1.14 V, 85 C, mos_ss, res_wcs, cap_wcs), ss_cold (1.14 V, 0 C, mos_ss, res_bcs, cap_bcs), ff_cold (1.26 V, 0 C, mos_ff, res_bcs, cap_bcs) and ff_hot (1.14 V, 85 C, mos_ff, res_wcs, cap_wcs). ``make blocks`` runs the three testbenches below at every corner, the mismatch run at tt only, and prints the tables. The figures below are from its bias part, ``python3 -m receiver.bias_bench``, on the netlist of this core. Their decks are bias_tran.sp, bias_op.sp and bias_mc.sp in benches/blocks.

The testbenches model iref as an ideal 50 uA source from vdd in parallel with 1 MOhm and drive en through 1 kOhm. They load vbn with 1.5 pF, vbi with 50 fF, vb with 8 pF, vbp with 200 kOhm to 1.5 pF and st and stb with 50 fF. A tail unit at 0.25 V of drain-source voltage probes vbn and vbi, a second tail unit with its drain 0.85 V below vdd probes vbn as a gain cell's tail sees it, a replica PMOS whose drain is forced to vbp probes vbp, and a diode-connected sg13_lv_nmos (w = 10 um, l = 0.13 um) at 400 uA gives the reference for vb. The probes run from their own supply, so the supply currents are those of the cell and the reference source, and they carry no mismatch (mm_ok = 0).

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
     - ff_hot
     - Run
   * - vbn tail unit current (uA)
     - 105.4
     - 98.1
     - 127.0
     - 126.7
     - 101.7
     - tran, schematic
   * - vbn (V)
     - 0.456
     - 0.486
     - 0.532
     - 0.432
     - 0.389
     - tran, schematic
   * - vbi tail unit current (uA)
     - 50.9
     - 50.6
     - 48.6
     - 51.8
     - 54.8
     - tran, schematic
   * - vbp replica current (uA)
     - 101.7
     - 91.4
     - 114.9
     - 125.8
     - 99.4
     - tran, schematic
   * - vbp (V)
     - 0.604
     - 0.512
     - 0.453
     - 0.694
     - 0.641
     - tran, schematic
   * - vb (V)
     - 0.932
     - 0.936
     - 0.979
     - 0.936
     - 0.861
     - tran, schematic
   * - VGS of w = 10 um, l = 0.13 um at 400 uA, plus 0.3 V (V)
     - 0.930
     - 0.960
     - 0.991
     - 0.888
     - 0.852
     - tran, schematic
   * - vb output resistance (kOhm)
     - 6.4
     - 5.4
     - 3.5
     - 5.9
     - 7.0
     - op, schematic
   * - vbp output resistance (kOhm)
     - 0.98
     - 1.13
     - 0.88
     - 0.81
     - 1.04
     - op, schematic
   * - vb settling after en rises, 8 pF (us)
     - 0.35
     - 0.35
     - 0.24
     - 0.31
     - 0.39
     - tran, schematic
   * - vbp settling after en rises (us)
     - 0.15
     - 0.23
     - 0.18
     - 0.08
     - 0.12
     - tran, schematic
   * - st window after en rises (us)
     - 1.67
     - 1.89
     - 1.65
     - 1.44
     - 1.59
     - tran, schematic
   * - st window after the supply reaches 90% (us)
     - 1.34
     - 1.59
     - 1.37
     - 1.07
     - 1.22
     - tran, schematic
   * - Supply current, en high, in all (uA)
     - 1006.7
     - 911.6
     - 1119.0
     - 1212.8
     - 972.0
     - tran, schematic
   * - Supply current, en high, vdd pin (uA)
     - 955.9
     - 860.9
     - 1068.3
     - 1161.9
     - 921.2
     - tran, schematic
   * - Supply current, en low, in all (nA)
     - 11
     - 19
     - 2
     - 28
     - 293
     - tran, schematic
   * - iref pin above vdd, en low (mV)
     - 25
     - 32
     - 30
     - 18
     - 22
     - tran, schematic
   * - vbn tail unit current rise, vdd 1.14 to 1.26 V (%)
     - -2.3
     - -2.8
     - -3.5
     - -1.8
     - -0.5
     - op, schematic
   * - vbn tail unit current rise, drain 0.85 V below vdd (%)
     - 3.6
     - 3.0
     - 2.2
     - 4.0
     - 5.4
     - op, schematic
   * - vbn tail unit current spread over the three starts (nA)
     - 0.000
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
     - ff_hot
     - Run
   * - Core branch current, M14 (uA)
     - 324.6
     - 292.7
     - 367.8
     - 395.8
     - 310.7
     - op, schematic
   * - M14 gm/ID (1/V)
     - 9.7
     - 9.5
     - 9.7
     - 9.4
     - 9.3
     - op, schematic
   * - M15 drain-source voltage (V)
     - 0.129
     - 0.129
     - 0.136
     - 0.122
     - 0.108
     - op, schematic
   * - M15 saturation voltage (V)
     - 0.143
     - 0.150
     - 0.129
     - 0.142
     - 0.164
     - op, schematic
   * - R4 drop (V)
     - 0.203
     - 0.197
     - 0.192
     - 0.225
     - 0.221
     - op, schematic
   * - M25 drain, nt (V)
     - 0.305
     - 0.252
     - 0.212
     - 0.333
     - 0.287
     - op, schematic
   * - M24 and M25 current (uA)
     - 54.4
     - 49.1
     - 61.8
     - 66.3
     - 52.0
     - op, schematic
   * - M30 current (uA)
     - 52.5
     - 45.2
     - 53.6
     - 64.4
     - 50.3
     - op, schematic
   * - M30 source-drain voltage (V)
     - 0.268
     - 0.204
     - 0.161
     - 0.324
     - 0.279
     - op, schematic
   * - R3 drop (V)
     - 0.249
     - 0.238
     - 0.228
     - 0.275
     - 0.265
     - op, schematic
   * - R1 drop (V)
     - 0.130
     - 0.144
     - 0.117
     - 0.117
     - 0.144
     - op, schematic
   * - M10 current (uA)
     - 29.0
     - 27.4
     - 26.2
     - 31.0
     - 31.0
     - op, schematic
   * - M20 current (uA)
     - 4.7
     - 4.4
     - 4.3
     - 5.1
     - 5.0
     - op, schematic
   * - sx (mV)
     - 53
     - 63
     - 41
     - 42
     - 60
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
     - 91.1
     - 107.0
     - 122.6
     - 7.2
     - mc, schematic
   * - vbi tail unit current (uA)
     - 49.0
     - 50.9
     - 52.9
     - 1.0
     - mc, schematic
   * - vbp replica current (uA)
     - 89.6
     - 103.4
     - 123.6
     - 7.5
     - mc, schematic
   * - vb (V)
     - 0.895
     - 0.932
     - 0.979
     - 0.019
     - mc, schematic
   * - st window after en rises (us)
     - 1.56
     - 1.68
     - 1.93
     - 0.08
     - mc, schematic
   * - Supply current, en high, in all (uA)
     - 878.9
     - 1014.1
     - 1134.6
     - 51.8
     - mc, schematic
   * - vbn tail unit current, supply ramp against en edge (nA)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - mc, schematic

The core reaches the same operating point after the supply ramp, after the en edge and from the overdriven start at every corner, and the vbn tail unit currents of the three starts agree to better than 1 pA. sx then sits at 40 to 65 mV, so the start-up path is off at the operating point. In ``mc`` every sample starts after both events.

Corner margins
--------------

The core current is highest at the low-resistance corners, where rhigh is 25% and rppd 10% below typical. The vbn tail unit carries 127 uA at ss_cold and ff_cold, at the top of the expected 80 to 130 uA, and the vbp replica 126 uA at ff_cold. At ss_hot, with high-resistance passives at 1.14 V and 85 C, the tail unit carries 98 uA against 110 uA with the former core. The receiver's tails keep 62 mV or more above their saturation voltage at every corner in the levels run of the receiver (python3 -m receiver.levels), the least being the first gain cell's tail at ss_cold, and 67 mV at ss_hot.

M30 keeps only 0.16 V across it at ss_cold and 0.20 V at ss_hot, at the edge of saturation, and carries 54 uA against 62 uA in M24 at ss_cold. vb is 0.979 V at ss_cold, 12 mV below the VGS of the reference device at 400 uA plus 0.3 V, and 0.936 V at ss_hot, 24 mV below it.

M15 runs at the edge of saturation at every corner (0.11 to 0.14 V against a vdsat of 0.13 to 0.16 V). The drift table above includes this, and a longer cascode would move the core's TC and call for a new rhigh share.
