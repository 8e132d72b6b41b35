* two-lane optical receiver: one bias core and trim word, a bias leg and supply pads for each lane

.include input_core.spice
.include offset_loop.spice

* the single receiver's chain between its bias lines
.subckt lane iin outp outn trim3 trim2 trim1 trim0 vbn vbi vbp vb st stb vdd vss
xcore iin trim3 trim2 trim1 trim0 vbp vb stb vbn cp cn sp sn vdd vss input_core
xgain1 sp sn vbn g1p g1n vdd vss gain_cell
xgain2 g1p g1n vbn outp outn vdd vss gain_cell
xloop outp outn vbi st stb cp cn vdd vss offset_loop
xwire_g1p g1p vss cparasitic C=10f
xwire_g1n g1n vss cparasitic C=10f
xwire_outp outp vss cparasitic C=10f
xwire_outn outn vss cparasitic C=10f
.ends lane

* the core takes lane a's pads and sends each leg four currents, never a voltage
.subckt receiver2 iin_a iin_b outp_a outn_a outp_b outn_b trim3 trim2 trim1 trim0 en_a en_b iref
+ vdd_a vss_a vdd_b vss_b
xbias vdd_a vss_a iref en_a en_b ibn_a ibv_a ibc_a ibi_a ibn_b ibv_b ibc_b ibi_b bias_core
xleg_a vdd_a vss_a en_a ibn_a ibv_a ibc_a ibi_a vbn_a vbi_a vbp_a vb_a st_a stb_a bias_leg
xleg_b vdd_b vss_b en_b ibn_b ibv_b ibc_b ibi_b vbn_b vbi_b vbp_b vb_b st_b stb_b bias_leg
xlane_a iin_a outp_a outn_a trim3 trim2 trim1 trim0 vbn_a vbi_a vbp_a vb_a st_a stb_a vdd_a vss_a lane
xlane_b iin_b outp_b outn_b trim3 trim2 trim1 trim0 vbn_b vbi_b vbp_b vb_b st_b stb_b vdd_b vss_b lane

* decoupling, 200 pF a lane in series with 2 Ohm of rsil, near sqrt(L/C) of the package's 1.4 nH
* supply loop. 100 pF left lane b's supply peaking near 450 MHz, where lane a's data couples most
xdec_a vdd_a dec_a cap_cmim w=365u l=365u m=1
xdamp_a dec_a vss_a vss_a rsil w=20u l=5.5u m=1 b=0
xdec_b vdd_b dec_b cap_cmim w=365u l=365u m=1
xdamp_b dec_b vss_b vss_b rsil w=20u l=5.5u m=1 b=0

* lines between the cells stay estimated until the macro is drawn
xwire_ibn_a ibn_a vss_a cparasitic C=20f
xwire_ibv_a ibv_a vss_a cparasitic C=20f
xwire_ibc_a ibc_a vss_a cparasitic C=20f
xwire_ibi_a ibi_a vss_a cparasitic C=20f
xwire_ibn_b ibn_b vss_b cparasitic C=50f
xwire_ibv_b ibv_b vss_b cparasitic C=50f
xwire_ibc_b ibc_b vss_b cparasitic C=50f
xwire_ibi_b ibi_b vss_b cparasitic C=50f
xwire_vbn_a vbn_a vss_a cparasitic C=5f
xwire_vbi_a vbi_a vss_a cparasitic C=5f
xwire_vbp_a vbp_a vss_a cparasitic C=5f
xwire_vb_a vb_a vss_a cparasitic C=5f
xwire_vbn_b vbn_b vss_b cparasitic C=5f
xwire_vbi_b vbi_b vss_b cparasitic C=5f
xwire_vbp_b vbp_b vss_b cparasitic C=5f
xwire_vb_b vb_b vss_b cparasitic C=5f
.ends receiver2
