# alfa-photon optical receiver front end

alfa-photon is the optical receiver front end of a short-reach link chip in IHP SG13G2. It takes the current of an 850 nm photodiode at 1 Gb/s NRZ and delivers a differential 78 dBOhm signal to an on-chip clock-and-data-recovery input. A 4-bit trim sets the gain in production, and the Python procedure in `receiver/trim.py` is what the tester runs to choose the code. The core uses sg13_lv devices from one supply of 1.14 to 1.26 V over 0 to 85 C.

The input stage is a feedforward inverter TIA: an NMOS pair on the input node and a PMOS whose gate is coupled to the input through a MIM capacitor and biased from a replica, with the rppd feedback resistor in a switched trim array. A phase splitter turns the TIA output into a differential signal against an RC-filtered reference, and two resistively loaded gain cells drive the outputs. An offset loop senses the outputs through an RC filter and a five-transistor error amplifier and steers a correction current into the splitter's loads. A constant-gm bias cell sets every current and opens a start-up window after the supply and after enable.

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
| iin | input | 0.6 to 0.65 V DC | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | common mode 0.87 to 0.99 V | differential output, outp rises with light |
| trim3 to trim0 | input | CMOS static | gain trim, trim3 is the MSB, a higher code gives more gain |
| en | input | CMOS static | high enables |
| iref | input | 50 uA into the pin | reference current |
| vdd, vss | supply | 1.14 to 1.26 V | one supply |

## Results

Every figure below is from the schematic netlists (xschem leaf cells with estimated wire loads, hand-written SPICE above them) at the corners tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, 0 C) and ff_cold (1.26 V, 0 C), in the run `signoff run signoff/rx.toml`. The bench that made each figure is named. The after-trim benches trim each process corner once at the tester condition (1.2 V, 27 C) and hold that code at the corner's own supply and temperature. No layout is drawn yet, so no figure is from an extracted netlist, and the Python model is not built yet.

| Row | Limit | Worst (corner) | Range over corners | Bench, netlist |
| --- | --- | --- | --- | --- |
| PRBS7 bits in error, code 8 | 0 | 0 | 0 over 254 bits at every corner | function, schematic |
| Transimpedance after trim | 76.5 to 79.5 dBOhm | 76.78 (ss_cold) | 76.78 to 78.25 | trim, schematic |
| -3 dB bandwidth after trim | 600 MHz or more | 879 (tt) | 879 to 918 | ac, schematic |
| Input-referred noise to 1 GHz | 250 nA or less | 235.9 (ss_hot) | 220.7 to 235.9 | noise, schematic |
| Low cutoff | 500 kHz or less | 281.6 (ff_cold) | 134.8 to 281.6 | ac, schematic |
| Residual offset, 3 sigma of 30 samples | within 30 mV | 18.9 (tt) | samples from -16.7 to 18.9 | offset, schematic |
| Eye height at 20 uApp | 100 mV or more | 136.7 (ss_cold) | 136.7 to 162.1 | eye, schematic |
| Eye width at 20 uApp | 0.6 UI or more | 0.96 (tt) | 0.96 to 0.97 | eye, schematic |
| Supply power | 16 mW or less at tt | 11.14 (tt) | | power, schematic |
| TIA loop phase margin, worst of 16 codes | 45 deg or more | 103.5 (ss_cold) | 103.5 to 104.6 | tia_loop, schematic |
| Offset loop phase margin | 60 deg or more | 90.5 (ff_cold) | 90.5 to 92.5 | offset_loop, schematic |
| Settling after power-up and after enable | 20 us or less | 11.2 (ss_cold) | 5.9 to 11.2 | startup, schematic |
| Back at the operating point after power-up and after enable (project row) | 1 | 1 | 1 at every corner | startup, schematic |
| Model noise against transistors | 15% or less | not built | | model |
| Sensitivity at BER 1e-12 (stretch) | 3 uApp or less | not built | | model |

Rows not yet met or built are listed with their reasons in `signoff/pending`, which CI prints.

Two planted faults show that the benches catch slips in the circuits. Each is a patch in tests/faults that signoff applies to a copy of the project.

| Fault | Slip | Row that fails |
| --- | --- | --- |
| trim_bit_order | the trim array's bit buffers take the trim word in reverse order | gain |
| startup_kick_node | the bias core's start-up kick drives the NMOS gate node instead of the PMOS gate node, so the core stays off | startup |

## Use

The receiver's main job at typical, PRBS7 data recovered through the whole transistor receiver at tt:

    make typical

The tests of the trim procedure, the measurements and the bench support:

    make test

`make netlists` writes the leaf netlists from the schematics into build/xschem, `make levels` prints the operating levels, stage gains, noise breakdown and trim tables at every corner (recorded in the design notes), `make blocks` runs the block benches of the bias cell and the offset-loop cells (recorded in their notes), and `make signoff` runs the whole sign-off.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain. `signoff run signoff/rx.toml` runs every bench at every corner and holds each figure to the specification's limits, copied unchanged from the locked files. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. The current verdict is SIGNOFF OPEN, because the Python model and the drawn input core are not built yet.

CI runs `.ci/run`: it installs what it uses, builds every netlist from source, runs `make test`, prints the pending list and runs `signoff run` on each configuration in signoff/. One run of CI took 316 s on this machine (8 cores), most of it in the benches at the four corners, the 30 mismatch samples of the offset bench and the two planted faults.

## Requirements

ngspice 45, xschem, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with numpy and pytest, GNU make, patch and signoff. CI installs numpy and pytest from PyPI, and make and patch from Debian where they are missing.

## Layout of the repository

| Folder | Content |
| --- | --- |
| xschem/ | leaf cells and their symbols |
| spice/ | hand-written levels above the leaf cells: input_core, offset_loop, receiver |
| benches/ | ngspice decks and the testbench fixture, block benches in benches/blocks |
| receiver/ | trim procedure, measurements, bench support, levels run and block bench runners |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with planted faults in tests/faults |
| doc/ | design notes, design review, design failures, block notes |

## Reference

J.-E. Joo, M.-J. Lee and S. M. Park, "A CMOS Optoelectronic Receiver IC with an On-Chip Avalanche Photodiode for Home-Monitoring LiDAR Sensors", Sensors 21 (2021) 4364. Section 3.1 gives the feedforward TIA and its equations 1 to 3.
