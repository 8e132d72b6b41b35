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

``make crossings`` runs the shortest bench of each block at every crossing: function and trim for the whole chain, ac and noise for the splitter and gain cells after trim, tia_loop for the TIA and the trim array, offset_loop for the offset filter and the error amplifier, and startup for the bias cell. sweeps/crossings.toml holds the specification's rows that these benches measure, with the specification's limits. It is a sweep of about 12 minutes on 6 cores, run outside CI, and its results are recorded here. Every cell is simulated from its extracted layout.

Results
-------

The figures are from ``make crossings`` (``signoff sim sweeps/crossings.toml``) on commit dfa7d65, the receiver with every leaf drawn, the feedback capacitor switched with bit 3 and the gain cells' 6 um band-limit MIMs. Every row is met at every crossing, and no block stopped working. The bandwidth over the trim spread is the ac bench's figure for the project's row of the same name, which sweeps/crossings.toml does not hold as a row.

.. list-table:: Figures at the crossings (make crossings, every cell extracted)
   :header-rows: 1

   * - Corner
     - Bits in error
     - Code
     - Gain (dBOhm)
     - Bandwidth (MHz)
     - Bandwidth over the trim spread (MHz)
     - Low cutoff (kHz)
     - Noise (nA)
     - TIA margin (deg)
     - Offset-loop margin (deg)
     - Settling (us)
   * - ss_cold_wcs
     - 0
     - 10
     - 78.08
     - 780.8
     - 650.5
     - 77.15
     - 148.7
     - 51.99
     - 85.98
     - 17.37
   * - ff_hot_bcs
     - 0
     - 8
     - 77.82
     - 958
     - 804.2
     - 247
     - 199.4
     - 60.29
     - 71.93
     - 2.662
   * - sf_cold
     - 0
     - 8
     - 78
     - 980.3
     - 837.2
     - 241.1
     - 178
     - 57.01
     - 67.32
     - 2.683
   * - sf_hot
     - 0
     - 10
     - 78.19
     - 752.7
     - 610.4
     - 124.1
     - 166
     - 56.84
     - 76.6
     - 8.895
   * - fs_cold
     - 0
     - 9
     - 78.19
     - 965.8
     - 804.7
     - 170.8
     - 171.4
     - 55.33
     - 80.9
     - 7.19
   * - fs_hot
     - 0
     - 10
     - 78
     - 756.4
     - 611.2
     - 78.22
     - 165.2
     - 55.99
     - 91.49
     - 16.03

The thinnest margins are the TIA loop's and the settling, both at ss_cold_wcs. The TIA's worst code is code 8, the lowest code without the switched feedback capacitor, at 51.99 degrees against the budget of 50 at the crossings and the 45 degree limit (it was 46.3 degrees at code 0 before). At ss_cold_wcs the high-resistance passives slow the offset filter and the coupling network, and the receiver settles 17.4 us after an enable edge against 20 us. The noise is highest at ff_hot_bcs (199.4 nA), where the part trims to the lowest RF, and the bandwidth least at the hot crossings (753 and 756 MHz at the trimmed code, 610 and 611 MHz over the trim spread).

A first run of this sweep on the cascoded receiver with 2 MOhm offset filter resistors failed the start-up row at two crossings: the outputs' offset was still 21 mV from its operating point 22 us after enable at ss_cold_wcs, and fs_hot settled in 20.7 us. The resistors went to 1 MOhm (design notes, Offset loop noise and correction range).

Earlier runs
------------

On commit b5cddb3, with the input core and bias extracted and the rest schematic, every row was met at every crossing: the TIA's margin was 46.3 degrees at code 0 at ss_cold_wcs, the settling 17.3 us there, the noise 193.7 nA at ff_hot_bcs and the bandwidth 669 to 710 MHz at the hot crossings. The landed receiver, before the cascoded TIA, met every row at every crossing, with 697 to 714 MHz of bandwidth at the hot crossings, 246.1 nA of noise at ff_hot_bcs and 16.2 us of settling at ss_cold_wcs.
