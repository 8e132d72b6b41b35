# alfa-photon optical receiver front end

alfa-photon is the optical receiver front end of a short-reach link chip in IHP SG13G2. It takes the current of an 850 nm photodiode at 1 Gb/s NRZ and delivers a differential 78 dBOhm signal to an on-chip clock-and-data-recovery input. A 4-bit trim sets the gain in production, and the Python procedure in `receiver/trim.py` is what the tester runs to choose the code. The core uses sg13_lv devices from one supply of 1.14 to 1.26 V over 0 to 85 C.

The input stage is a feedforward inverter TIA: an NMOS pair on the input node and a PMOS whose gate is coupled to the input through a MIM capacitor and biased from a replica, cascoded so that its gate-drain overlap stays off the feedback path, with the rppd feedback resistor in a switched trim array that also switches a small feedback capacitor in at the low codes. A phase splitter turns the TIA output into a differential signal against an RC-filtered reference, and two resistively loaded gain cells, band-limited by MIM capacitors across their outputs, drive the outputs. An offset loop senses the outputs through an RC filter and a five-transistor error amplifier and steers a correction current into the splitter's loads. A constant-gm bias cell sets every current and opens a start-up window after the supply and after enable.

```
             trim3..trim0
                  |
            +-trim_array-+
            |            |           C_c
iin --+-----+----tia-----+-- vtia ---||--+ gp
      |     (M2 gate via C_p)            |   phase_splitter --> gain_cell --> gain_cell --+--> outp, outn
  C_pd 0.5 pF            vb --R_b-------+ gn  (R_ref, C_ref)  ^                           |    (CDR input)
  (testbench)                                                 | correction pair           |
                                                              +---- error_amp <-- offset_filter
             bias (iref, en): tails, M2 replica, vb, start-up window
```

The receiver has no clocked logic. The trim word and enable are static levels that drive inverters inside trim_array and bias, so there is no RTL, no OpenROAD flow and no logic fault.

## Ports

| Port | Direction | Level | Description |
| --- | --- | --- | --- |
| iin | input | 0.55 to 0.69 V DC | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | common mode 0.94 to 1.05 V | differential output, outp rises with light |
| trim3 to trim0 | input | CMOS static | gain trim, trim3 is the MSB, a higher code gives more gain |
| en | input | CMOS static | high enables |
| iref | input | 50 uA into the pin | reference current |
| vdd, vss | supply | 1.14 to 1.26 V | one supply |

## Results

The figures below are from `.ci/run` on a clean clone of commit da3649b, whose `signoff run signoff/rx.toml` covers the five locked corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, high-resistance passives), ss_cold (1.14 V, 0 C, low-resistance passives), ff_cold (1.26 V, 0 C, low-resistance passives) and ff_hot (1.14 V, 85 C, high-resistance passives). Every leaf cell (tia, trim_array, phase_splitter, gain_cell, offset_filter, error_amp, bias) is simulated from its extracted layout, and only the wires between cells keep estimated loads, so every transistor row is an extracted figure. The after-trim benches trim each process corner once at the tester condition (1.2 V, 27 C) and hold that code at the corner's own supply and temperature. Rows marked model are from the Python model, which the model bench fits to block runs of the extracted cells at the same corner and code (design notes, Python model). The datasheet (doc/datasheet.rst) gives the same figures with their plots.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| PRBS7 bits in error, code 8 (of 254) | 0 | 0 | 0 | 0 | 0 | 0 | function |
| Trim code chosen on the tester |  | 10 | 10 | 8 | 8 | 9 | trim |
| Transimpedance after trim (dBOhm) | 76.5 to 79.5 | 78.01 | 78.20 | 78.10 | 78.13 | 77.95 | trim |
| -3 dB bandwidth after trim (MHz) | 600 or more | 856.4 | 755.7 | 985.6 | 1024.0 | 784.2 | ac |
| Codes of parts 3 sigma of mismatch either side, at one sigma of 0.55 dB |  | 6 to 14 | 6 to 14 | 4 to 12 | 4 to 12 | 5 to 13 | ac |
| Lowest bandwidth over those codes (project row, MHz) | 600 or more | 698.1 | 619.5 | 848.8 | 875.2 | 650.6 | ac |
| Input-referred noise to 1 GHz (nA) | 250 or less | 164.3 | 167.0 | 180.0 | 176.6 | 169.3 | noise |
| Low cutoff (kHz) | 500 or less | 147.1 | 95.8 | 215.7 | 247.7 | 118.5 | ac |
| Residual offset, 3 sigma of 30 samples (mV) | within 30 | -5.3 to 4.3 |  |  |  |  | offset |
| Eye height at 20 uApp (mV) | 100 or more | 155.8 | 157.7 | 158.6 | 159.0 | 154.2 | eye |
| Eye width at 20 uApp (UI) | 0.6 or more | 0.99 | 1.00 | 0.99 | 0.99 | 0.99 | eye |
| Supply power (mW) | 16 or less at tt | 10.97 |  |  |  |  | power |
| TIA loop phase margin, worst of 16 codes (deg) | 45 or more | 54.9 | 54.7 | 54.7 | 56.2 | 57.6 | tia_loop |
| Offset loop phase margin (deg) | 60 or more | 76.3 | 85.1 | 72.5 | 66.8 | 78.5 | offset_loop |
| Settling after power-up and after enable (us) | 20 or less | 8.7 | 12.8 | 3.0 | 4.0 | 11.1 | startup |
| Back at the operating point after power-up and after enable (project row) | 1 | 1 | 1 | 1 | 1 | 1 | startup |
| Trim table against the shipped steps at the tester condition (project row, dB) | 0.3 or less | 0.14 | 0.10 | 0.11 | 0.17 | 0.15 | table |
| Trim yield over process and mismatch, 20000 samples, estimate on the 40-seed sigma (project row, %) | 99.9 or more | 99.95 |  |  |  |  | model |
| Sigma of the untrimmed gain over mismatch, seeds 1 to 40 (project row, dB) | 0.55 or less | 0.53 |  |  |  |  | model |
| Model's integrated noise against the transistors' .noise (%) | 15 or less | 1.37 | 1.30 | 0.40 | 0.43 | 0.80 | model, against the transistors |
| Model's bandwidth against the transistors' (project row, %) | 5 or less | 1.48 | 1.60 | 0.75 | 0.20 | 1.03 | model, against the transistors |
| Sensitivity at BER 1e-12 (stretch, uApp) | 3 or less | 3.53 | 3.70 | 3.86 | 3.78 | 3.55 | model, not met |
| Sensitivity at BER 1e-12 without offset (uApp) |  | 2.68 | 2.62 | 2.99 | 3.01 | 2.68 | model |

The mismatch rows rest on the sigma of the untrimmed gain over the model bench's 40 seeds of the kit's mismatch libraries, which reads low. The same measurement over seeds 1 to 120 gives 0.71 dB, which misses the 0.55 dB row, and the model's trim yield with it is 99.77%, under the 99.9% row (`signoff sim signoff/rx.toml model --corner tt` on 6d90d2f with the bench's 40 seeds raised to 120, a change not committed; model, every cell extracted). The 99.95% is therefore an estimate and not a bound. The codes of parts 3 sigma either side take one sigma of 0.55 dB, below the design's, so a part 3 sigma low may trim one code higher than the span shows: at ss_hot one sigma of 0.71 dB takes the span to codes 5 to 15, and code 15 reads 572.3 MHz (`signoff sim signoff/rx.toml ac --corner ss_hot` on 6d90d2f with GAIN_SIGMA_DB at 0.71 dB, a change not committed; every cell extracted). The specification limits neither this sigma nor the yield, and its bandwidth row, read at the nominal part's code, holds. The misses of the project rows mismatch_sigma, trim_yield and bandwidth_trim_spread on those longer runs stand in `signoff/pending`.

`signoff run signoff/input_core.toml` and `signoff run signoff/output_stage.toml` judge the drawn cells: zero DRC errors and an LVS match for every cell, the TIA loop's phase margin on the extracted input core and bias (54.7 to 57.6 degrees, worst at ss_cold, code 8) and the offset loop's on every extracted cell (66.8 to 85.1 degrees, worst at ff_cold). The crossings of the ranges that the locked corners leave out are a longer sweep, sweeps/crossings.toml, run by `make crossings` and recorded in doc/crossings.rst: every row is met there, with a TIA margin of 52.0 degrees at ss_cold_wcs. Baseline wander over runs of 72 equal bits is a second sweep, sweeps/wander.toml (`make wander`), recorded in the design notes on an earlier commit.

The stretch row of sensitivity is not met after three recorded attempts (design notes, Sensitivity), and the locked row carries them as out of reach. Its best figure was 3.80 uApp at ss_cold on commit b5cddb3. The present receiver reads 3.86 uApp there, because the gain cells' band limit was cut to hold the bandwidth over the trim spread (design notes, Bandwidth over the trim spread). The row is printed and gates nothing. Rows not yet met or built are listed with their reasons in `signoff/pending`, which CI prints. It holds the two-lane receiver's bias leaves, bias_core and bias_leg, which are drawn in xschem and simulated from their schematics but not laid out yet, the drawn bias's start-up row, which has no configuration until they are, the three mismatch rows that hold on 40 seeds and miss on 120, and the time of CI, which misses its aim of 30 minutes (Sign-off).

## Two-lane receiver

receiver2 (spice/receiver2.spice) is a two-lane macro for a two-lane link: one bias core and one trim word shared by two lanes, each lane the receiver's chain of drawn cells with its own bias leg, enable and supply pads. The core sends each lane's leg four currents and no voltage, and each leg builds its lane's bias lines on its lane's supply, ramps its lane's currents over about 1.6 us and opens its lane's own start-up window. Each lane carries 200 pF of MIM decoupling damped by 2 Ohm of rsil. The design notes (Two-lane receiver) give the bias, the windows and the supply and crosstalk path.

```
        iref   en_a  en_b                 trim3..trim0 (shared)
          |      |     |                        |
       +--bias_core----+  (lane a's pads)       |
       | core, start-up, en_a OR en_b           |
       +----+-----------------------+           |
            | 4 currents            | 4 currents|
      bias_leg (en_a)          bias_leg (en_b)  |
      vbn vbp vb vbi st stb    vbn vbp vb vbi st stb
            |                       |           |
iin_a --> lane a --> outp_a, outn_a |           |
          (vdd_a, vss_a, 200 pF)    |           |
iin_b ------------------------> lane b --> outp_b, outn_b
                                (vdd_b, vss_b, 200 pF)
```

| Port | Direction | Description |
| --- | --- | --- |
| iin_a, iin_b | input | each lane's photodiode anode |
| outp_a, outn_a, outp_b, outn_b | output | each lane's differential output, CDR-loaded |
| trim3 to trim0 | input | one gain-trim code for both lanes |
| en_a, en_b | input | each lane's enable, CMOS static; the core runs while either is high, both low power the macro down |
| iref | input | 50 uA into the pin, as the single receiver |
| vdd_a, vss_a, vdd_b, vss_b | supply | each lane's own pads, 1.14 to 1.26 V; the bias core takes lane a's |

Shared: the bias core with its start-up and iref input, and the trim word. Each lane's own: its bias leg (tail reference, TIA replica, splitter reference, error-amplifier tail, start-up window, enable switches and clamps, ramp), its chain, its decoupling and its supply pads. The tester reads both lanes with both enabled and sets one code for both (receiver/trim.py, trim_two_lanes), refusing lanes more than 0.8 dB apart.

The rows are the project's own, since the specification names none for the second channel, and are judged by `signoff run signoff/rx2.toml` at the single receiver's five corners. Every bench feeds each supply pad through a bond wire of 1 nH and 0.2 Ohm with 0.3 nH to its neighbour and a 0.5 pF pad. The figures below are from `signoff run signoff/rx2.toml` in the .ci/run on a clean clone of commit 1fe297b, with every lane cell extracted and the two new bias leaves simulated from their schematics, since they are not drawn yet. lane_switch runs at ss_hot and ff_cold, where lane b's ramp is slowest and fastest, because it is the longest two-lane transient. Lane a carries one PRBS7 period at each edge of en_b and two more over lane b's ramp, 0.6 us apart, and its mean between them.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Bits in error, both lanes (of 254) | 0 | 0 | 0 | 0 | 0 | 0 |
| Eye height, lane a and lane b alike (mV) |  | 138.5 | 139.0 | 152.5 | 155.7 | 144.2 |
| Code chosen for both lanes on the tester |  | 11 | 11 | 9 | 9 | 10 |
| Lanes' split at code 8 on the tester (dB), refused above 0.8 |  | 0.001 | 0.001 | 0.002 | 0.001 | 0.000 |
| Transimpedance after the shared trim, lane a (dBOhm) | 76.5 to 79.5 | 78.25 | 78.39 | 78.17 | 78.36 | 78.22 |
| Transimpedance after the shared trim, lane b (dBOhm) | 76.5 to 79.5 | 78.25 | 78.39 | 78.17 | 78.36 | 78.22 |
| Crosstalk referred to lane b's input, lane a at 100 uApp (uApp) | 0.2 or less | 0.082 | 0.077 | 0.092 | 0.098 | 0.079 |
| Crosstalk (dB) |  | -61.7 | -62.3 | -60.7 | -60.2 | -62.0 |
| Lane a's bits in error while en_b rises and falls (of 508) | 0 |  | 0 |  | 0 |  |
| Lane a's lowest eye height in those windows (mV) |  |  | 133.6 |  | 151.5 |  |
| Lane a's 20 MHz gain, lane b off against on (dB) | under 0.2 |  | 0.0001 |  | 0.0001 |  |
| Lane b's settling after its enable, lane a running (us) | 20 or less |  | 3.61 |  | 2.32 |  |
| Slowest settling after power-up and after enable (us) | 20 or less | 3.17 | 3.65 | 2.27 | 2.34 | 3.67 |
| Power, both lanes on (mW) | 22 or less at tt | 21.80 | 18.47 | 22.54 | 28.42 | 20.55 |
| Power, lane a alone (mW) |  | 11.36 | 9.63 | 11.76 | 14.78 | 10.70 |
| Supply current, both lanes off (uA) | 20 or less | 4.31 | 4.38 | 4.71 | 5.69 | 17.41 |
| Transfer impedance between the lanes' supplies, 1 MHz to 1 GHz (Ohm) | 2 or less | 0.786 | 0.626 | 1.018 | 1.004 | 0.622 |
| Lane a's own supply impedance, peak (Ohm) |  | 3.18 | 3.12 | 3.60 | 3.58 | 3.10 |
| At (MHz) |  | 335 | 631 | 335 | 335 | 668 |
| Lane b's own supply impedance, peak (Ohm) |  | 3.14 | 3.07 | 3.55 | 3.52 | 3.06 |
| At (MHz) |  | 335 | 631 | 316 | 316 | 631 |
| Lanes' split over 16 mismatch seeds, 3 sigma (dB) | 0.8 or less | 0.641 |  |  |  |  |
| Parts beyond 0.8 dB of split, normal law (%) |  | 0.0086 |  |  |  |  |

The model takes the crosstalk budget of 0.2 uApp as a bounded interferer at the decision: the sensitivity is 3.73 to 4.07 uApp over the corners (worst at ss_cold) against 3.53 to 3.86 uApp for one lane (model bench of rx.toml in the same run, printed only).

## Use

The receiver's main job at typical, PRBS7 data recovered through the whole transistor receiver at tt:

    make typical

The tests of the trim procedure, the measurements and the bench support:

    make test

`make netlists` writes the leaf netlists from the schematics into build/xschem, and `make layout` runs the Magic scripts in layout/ into build/layout. `make levels` prints the operating levels, tail margins, stage gains, noise breakdown, the offset loop's noise by device and its correction range, the trim tables and the gain drift after trim at every corner (recorded in the design notes), `make blocks` runs the block benches of the bias cell and the offset-loop cells (recorded in their notes), `make crossings` runs each block's shortest bench at the crossings of the ranges (sweeps/crossings.toml, recorded in doc/crossings.rst), `make wander` runs the baseline-wander sweep (sweeps/wander.toml, recorded in the design notes), and `make signoff` runs the whole sign-off of rx.toml. Magic's output of `make layout` goes to build/layout/raw/CELL.log. After a sign-off run, `make records` takes the model bench's fitted blocks from build/signoff/rx and writes the records too long for CI (BER against input amplitude, the gain over 20000 process samples) into doc/model_records.txt, `python3 -m receiver.records --yield-grid build/signoff/rx` prints the trim yield against a shift of the gain's centre and the bias core's matching, and `make plots` draws the datasheet's plots and renders the drawn cells into doc/layout.png.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/rx.toml` runs every bench at every corner and holds each figure to the specification's limits, copied unchanged from the locked files. `signoff run signoff/input_core.toml` and `signoff run signoff/output_stage.toml` judge the drawn cells and the two loops on their extracted netlists. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. In the run quoted above rx.toml, input_core.toml and output_stage.toml signed off with SIGNOFF PASS, with all five planted faults caught. The stretch row of sensitivity is printed as missed and gates nothing. `signoff run signoff/rx2.toml` judges the two-lane receiver on its own rows, with the locked corners of signoff/rx2.limits.toml.

CI runs `.ci/run`: it installs what it uses, builds every netlist and layout from source, runs `make test`, prints the pending list and runs `signoff run` on each configuration in signoff/, one at a time and each with every core of the machine. signoff times each bench on the clock, so no more simulations run at once than there are cores. The bench commands stop an ngspice run after 20 minutes of processor time, 40 for the lane switch. `.ci/run` on a clean clone of 997e40b (HOME an empty folder, ../shared beside it), held to six of this machine's eight cores by taskset, passed in 4658 s, two and a half times the 30 minutes that CI aims at, with SIGNOFF PASS for every configuration and 555 tests passed. Its values.csv for each configuration was identical to that of the two-core run below. On two cores CI takes more than six times the aim. A clean clone of 65aca35, held to two cores, ran for 11340 s: signoff gave 720 s for the input core's rows and 274 s for its DRC, 5973 s for the receiver's rows and 1416 s for its faults, and 2833 s for the two-lane receiver's rows and 278 s for its fault. Every row of both receivers passed there, with the figures of the tables above, and the two-lane receiver signed off with its planted fault caught. The receiver's faults check failed, because one of the three planted faults' layout builds, which run at once, wrote no offset filter. 997e40b differs from it only in the offset filter's layout script, which mends that build.

## Requirements

ngspice 45, xschem, Magic, KLayout's Python module (in PYTHON_EXE), the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with numpy, matplotlib and pytest, GNU make, patch and signoff. CI installs numpy, matplotlib and pytest from PyPI, and make and patch from Debian where they are missing.

## Layout of the repository

| Folder | Content |
| --- | --- |
| xschem/ | leaf cells and their symbols |
| spice/ | hand-written levels above the leaf cells: input_core, offset_loop, receiver, receiver2 |
| layout/ | Magic Tcl scripts of the drawn cells, the GDS finishing step and the picture script |
| benches/ | ngspice decks and the testbench fixtures of both receivers (the two-lane one with its package model), block benches in benches/blocks, the model's block runs in benches/model |
| receiver/ | trim procedure (one lane and two), measurements, bench support of both receivers, levels run, drift run, block bench runners, the Python model, its bench, records and plots, the wander measurement |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | longer sweeps outside CI: the crossings of the ranges and the baseline wander |
| tests/ | pytest, with planted faults in tests/faults |
| doc/ | datasheet and its plots, design notes, design review, design failures, block notes, layout note and picture, crossings, model records |

## Reference

J.-E. Joo, M.-J. Lee and S. M. Park, "A CMOS Optoelectronic Receiver IC with an On-Chip Avalanche Photodiode for Home-Monitoring LiDAR Sensors", Sensors 21 (2021) 4364. Section 3.1 gives the feedforward TIA and its equations 1 to 3.
