Crossings of the ranges
=======================

The five locked corners pair each end of the ranges with the passives that bind there. The crossings below are the other combinations that the specification's ranges allow: each end with the other passive corner, and the skewed processes at both ends of the temperature range. All run at the low supply (1.14 V), where the headroom is least.

.. list-table:: Crossing corners (signoff/crossings.toml)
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

``make crossings`` runs the shortest bench of each block at every crossing: function and trim for the whole chain, ac and noise for the splitter and gain cells after trim, tia_loop for the TIA and the trim array, offset_loop for the offset filter and the error amplifier, and startup for the bias cell. signoff/crossings.toml holds the specification's rows that these benches measure, with the specification's limits, so CI runs them at every crossing. The input core and the bias cell are simulated from their extracted layouts and the rest from the schematics.

Results
-------

The figures are from ``make crossings`` (``signoff sim signoff/crossings.toml``) on the netlists of this release. Every row is met at every crossing, and no block stopped working.

.. list-table:: Figures at the crossings (make crossings, input core and bias extracted)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_wcs
     - ff_hot_bcs
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
   * - PRBS7 bits in error of 254
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Trim code
     -
     - 6
     - 4
     - 4
     - 6
     - 5
     - 6
   * - Gain after trim (dBOhm)
     - 76.5 to 79.5
     - 78.22
     - 77.80
     - 78.11
     - 78.21
     - 78.25
     - 78.00
   * - Bandwidth (MHz)
     - 600 or more
     - 713.7
     - 884.6
     - 895.7
     - 697.0
     - 867.8
     - 698.6
   * - Low cutoff (kHz)
     - 500 or less
     - 88.8
     - 206.0
     - 198.4
     - 106.0
     - 183.3
     - 91.6
   * - Noise to 1 GHz (nA)
     - 250 or less
     - 180.2
     - 246.1
     - 218.9
     - 205.1
     - 208.4
     - 200.7
   * - TIA loop phase margin, worst code (deg)
     - 45 or more
     - 69.7
     - 75.5
     - 73.7
     - 72.7
     - 72.6
     - 72.2
   * - Offset loop phase margin (deg)
     - 60 or more
     - 79.3
     - 74.4
     - 71.1
     - 78.2
     - 74.7
     - 82.9
   * - Settling after power-up and after enable (us)
     - 20 or less
     - 16.2
     - 4.6
     - 4.7
     - 10.4
     - 6.7
     - 15.3
   * - Back at the operating point
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The thinnest margins are the noise at ff_hot_bcs and the settling at ss_cold_wcs. At ff_hot_bcs the low-resistance passives make the part trim to code 4, where RF is low and its noise high, and the heat raises every thermal term, so the noise holds with 3.9 nA to spare. At ss_cold_wcs the high-resistance passives slow the offset filter and the coupling network, and the receiver settles 16.2 us after an enable edge against 20 us. The bandwidth is least at the hot crossings (697 to 714 MHz), as at the hot locked corners.

Earlier runs
------------

A first pass of the same benches at the crossings ran while the bias cell was being reworked, on schematic netlists, with a mixed bias. It met every row, with 676 MHz of bandwidth at sf_hot and 16.7 us of settling at ss_cold_wcs. It is not kept as a record of this release.
