Crossings of the ranges
=======================

The five locked corners pair each end of the ranges with the passives that bind there. The crossings below are the other combinations that the specification's ranges allow: each end with the other passive corner, and the skewed processes at both ends of the temperature range. All run at the low supply (1.14 V), where the headroom is least.

.. list-table:: Crossing corners (sweeps/crossings.toml)
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Passives
   * - ss_cold_wcs
     - ss
     - 0
     - high-resistance (wcs)
   * - ff_hot_bcs
     - ff
     - 85
     - low-resistance (bcs)
   * - sf_cold
     - sf
     - 0
     - low-resistance (bcs)
   * - sf_hot
     - sf
     - 85
     - high-resistance (wcs)
   * - fs_cold
     - fs
     - 0
     - low-resistance (bcs)
   * - fs_hot
     - fs
     - 85
     - high-resistance (wcs)

``make crossings`` runs the shortest bench of each block at every crossing: function and trim for the whole chain, ac and noise for the splitter and gain cells after trim, tia_loop for the TIA and the trim array, offset_loop for the offset filter and the error amplifier, and startup for the bias cell. sweeps/crossings.toml holds the specification's rows that these benches measure, with the specification's limits. It is a sweep of about 15 minutes on 6 cores, run outside CI, and its results are recorded here. The input core and the bias cell are simulated from their extracted layouts and the rest from the schematics.

Results
-------

The figures are from ``make crossings`` (``signoff sim sweeps/crossings.toml``) on commit b5cddb3, the receiver with the cascoded TIA. Every row is met at every crossing, and no block stopped working.

.. list-table:: Figures at the crossings (make crossings, input core and bias extracted)
   :header-rows: 1

   * - Corner
     - Bits in error
     - Code
     - Gain (dBOhm)
     - Bandwidth (MHz)
     - Low cutoff (kHz)
     - Noise (nA)
     - TIA margin (deg)
     - Offset-loop margin (deg)
     - Settling (us)
   * - ss_cold_wcs
     - 0
     - 10
     - 78.08
     - 710.0
     - 77.3
     - 140.5
     - 46.3
     - 86.0
     - 17.3
   * - ff_hot_bcs
     - 0
     - 8
     - 77.81
     - 885.4
     - 248.2
     - 193.7
     - 53.8
     - 71.9
     - 2.7
   * - sf_cold
     - 0
     - 8
     - 78.00
     - 909.0
     - 242.4
     - 172.7
     - 50.9
     - 67.3
     - 2.7
   * - sf_hot
     - 0
     - 10
     - 78.19
     - 669.0
     - 124.5
     - 157.8
     - 50.8
     - 76.6
     - 8.9
   * - fs_cold
     - 0
     - 9
     - 78.18
     - 900.5
     - 171.4
     - 165.9
     - 49.5
     - 80.9
     - 7.2
   * - fs_hot
     - 0
     - 10
     - 78.00
     - 677.1
     - 78.4
     - 156.7
     - 50.1
     - 91.5
     - 16.0

The thinnest margins are the TIA loop's at ss_cold_wcs and the settling at ss_cold_wcs. The TIA's margin at code 0 is 46.3 degrees there against 45, because the cascoded TIA's loop gain is highest cold. At ss_cold_wcs the high-resistance passives slow the offset filter and the coupling network, and the receiver settles 17.3 us after an enable edge against 20 us. The noise is highest at ff_hot_bcs (193.7 nA), where the part trims to the lowest RF, and the bandwidth least at the hot crossings (669 to 710 MHz), as at the hot locked corners.

A first run of this sweep on the cascoded receiver with 2 MOhm offset filter resistors failed the start-up row at two crossings: the outputs' offset was still 21 mV from its operating point 22 us after enable at ss_cold_wcs, and fs_hot settled in 20.7 us. The resistors went to 1 MOhm (design notes, Offset loop noise and correction range), and this run is the one kept.

Earlier runs
------------

The landed receiver, before the cascoded TIA, met every row at every crossing, with 697 to 714 MHz of bandwidth at the hot crossings, 246.1 nA of noise at ff_hot_bcs and 16.2 us of settling at ss_cold_wcs.
