# hoyden-pa

hoyden-pa is a 2.4 GHz class-AB power amplifier, hard IP for the radio of a SKY130 wireless
microcontroller. A common-source driver feeds seven identical cascode power units, grouped into
cells of weight 4, 2 and 1. The common drain drives a CLC pi network with one fixed series
inductor and two switched shunt banks of cap_mim_m3_1. A 3-bit power mode sets the cell weight,
and a sequencer moves the cells and the bank codes together, so that each mode sees the load that
gives it the best PAE.

```
                  vdd              vdd                  vdd
                   |                |                    |
                 Ldrv             Lchoke               (bias)
                   |                |
 rf_in --[Cin]--[driver]--+--[Cc]--[pa_unit x7]--drain--+--Cblk--Lser--+-- rf_out
                                                        |              |
                                                     bank_c1        bank_c2

 clk, rst_n, mode[2:0] --> [sequencer] --> bias_en, cell_en[2:0], c1[6:0], c2[6:0]
 bias_en --> [bias] --> vbias_drv, vbias_pa, vcas
```

Ldrv, Lchoke and Lser are lumped inductor models with a Q of 10 at 2.44 GHz
(spice/inductor.spice). They sit outside the drawn core. Every other resistor and capacitor is a
kit device.

## Results

The figures come from the clean-clone CI run (`bash .ci/run`) of commit bf8becb on 2026-12-24, which
ran `signoff run signoff/hoyden_pa.toml` at every corner and over 8 fixed-seed mismatch samples at
tt (the Mismatch column gives the least and greatest sample). The drawn power stage and both banks
are simulated from their capacitance-only extraction, while the driver, the bias, the kit inverters
and the output network's inductors and block capacitors stay schematic, which is why signoff reports
most rows as met on the schematic. Every figure needs the extracted power stage and banks, which
`make layout` writes to build/extracted/ (layout/hoyden_pa_core.py draws the core and
layout/extract.py extracts it with Magic). The schematic netlists of these three cells carry none of
the layout's capacitance, so with them the banks sit off their loads, the gains differ, and the
compression rows fail at ff_cold in mode 7 and at ss_hot in mode 1. Bank codes are the load-pull
table of doc/loadpull.rst, made again on the redrawn core. The Status column is signoff's own
verdict in that run. Every row that it missed or could not measure now stands in signoff/pending
with its reason: the step dip at ss_hot was added to the list after that run, and the back-off row
names its three attempts as out of reach. The table is made by `python3 scripts/results.py
build/signoff/hoyden_pa --write README.md` from that run's spec/values.csv and spec/table.md.

<!-- results: made by scripts/results.py -->
| Row | Limit | tt | ss_hot | ff_cold | Mismatch | Status |
|---|---|---|---|---|---|---|
| Output 1 dB compression point, mode 7 | at least 13 dBm | 17.32 | 15.07 | 16.66 |  | met on the schematic |
| PAE at the mode 7 compression point, driver and bias counted | at least 15 % | 28.36 | 22.37 | 27.16 |  | met on the schematic |
| Output 1 dB compression point, mode 1 | at least 2 dBm | 6.509 | 4.021 | 6.185 |  | met on the schematic |
| PAE at the mode 1 compression point, driver and bias counted | at least 4 % | 7.582 | 5.494 | 8.181 |  | met on the schematic |
| DC power at the mode 7 compression point | at most 250 mW | 187.7 |  |  |  | met on the schematic |
| Smallest rise of the compression point from each mode to the next, modes 1 to 7 | at least 0 dB | 0.6596 | 0.5705 | 0.7847 |  | met on the schematic |
| Small-signal gain at 2.44 GHz, mode 7 | at least 15 dB | 19.47 | 16.99 | 26.15 |  | met on the schematic |
| Small-signal gain at 2.44 GHz, mode 1 | at least 6 dB | 10.08 | 8.267 | 15.93 |  | met on the schematic |
| Least stability factor mu from 0.1 to 10 GHz, modes 1 to 7 | at least 1 | 1.064 | 1.058 | 1.073 |  | met on the schematic |
| Least stability factor mu from 0.1 to 10 GHz, every intermediate state of the sequencer | at least 1 | 1.064 | 1.058 | 1.072 |  | met on the schematic |
| Input reflection from 2.40 to 2.48 GHz, every mode (stretch) | at most -10 dB | -22.49 | -18.38 | -22.53 |  | met on the schematic (stretch) |
| Largest voltage across any two terminals of an off bank switch, every mode | at most 1.98 V | 0.5535 | 0.4295 | 0.5779 |  | met on the schematic |
| Mode 7 gain of the whole amplifier run with its sequencer, typical corner | at least 15 dB | 20.4 |  |  |  | met on the schematic |
| Mode 7 gain of the whole amplifier run with its sequencer | at least 15 dB | 20.4 | 18.26 | 25.95 |  | met on the schematic |
| Mode 7 compression point over mismatch | at least 13 dBm |  |  |  | 16.88 to 17.39 | met on the schematic |
| Mode 7 PAE over mismatch | at least 15 % |  |  |  | 27.58 to 28.38 | met on the schematic |
| Mode 1 compression point over mismatch | at least 2 dBm |  |  |  | 5.831 to 6.742 | met on the schematic |
| Mode 1 PAE over mismatch | at least 4 % |  |  |  | 6.574 to 7.808 | met on the schematic |
| Model against transistors, mode 7 compression point, absolute difference | at most 0.5 dB | 0.08805 | 0.07244 | 0.1117 |  | met on the schematic |
| Model against transistors, mode 1 compression point, absolute difference | at most 0.5 dB | 0.04588 | 0.03423 | 0.1537 |  | met on the schematic |
| IMD3 from the model, 6 dB below the mode 7 compression point (stretch) | at most -25 dBc | -28.09 | -26.34 | -53.56 |  | met on the schematic (stretch) |
| Failed checks of the self-checking sequencer bench around the model | at most 0 | 0 |  |  |  | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  |  |  | met |
| Routing violations of the sequencer in the sky130_fd_sc_hd flow | at most 0 | 0 |  |  |  | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 3.468 |  |  |  | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1374 |  |  |  | met |
| Least Q of either bank at 2.44 GHz, every code | at least 20 | 42.76 | 27.01 | 77.42 |  | met |
| Time from a code edge until a bank's impedance stays within 1% of its final value | at most 80 ns | 34.34 | 43.36 | 29.01 |  | met on the schematic |
| Largest difference between the whole run's gains and its steady-tone reference held by DC levels, modes 1 and 7 | at most 0.5 dB | 0.02306 | 0.02197 | 0.03234 |  | met on the schematic |
| Largest fall of the whole run's output below the lower of the two settled levels of any step | at most 1 dB | 0.8171 | 1.02 | 0.6571 |  | missed on the schematic |
| Largest rise of the whole run's output above the higher of the two settled levels of any step | at most 0.5 dB | 0.1076 | 0.2308 | 0.2881 |  | met on the schematic |
| Largest distance of the whole run's output from its new level at the end of any step | at most 0.2 dB | 0.02175 | 0.02907 | 0.0132 |  | met on the schematic |
| Largest difference between the gains of the whole run from mode 3 to 7 and back and its steady-tone reference, modes 3 and 7 | at most 0.5 dB | 0.04891 | 0.08063 | 0.04592 |  | met on the schematic |
| Largest fall of the output below the lower of the two settled levels of any step, whole run from mode 3 to 7 and back | at most 1 dB | 0.7212 | 0.9067 | 0.5244 |  | met on the schematic |
| Largest rise of the output above the higher of the two settled levels of any step, whole run from mode 3 to 7 and back | at most 0.5 dB | 0.09714 | 0.4509 | 0.2911 |  | met on the schematic |
| Largest distance of the output from its new level at the end of any step, whole run from mode 3 to 7 and back | at most 0.2 dB | 0.0203 | 0.02047 | 0.01867 |  | met on the schematic |
| Largest difference between the mode 7 gains of the whole run from mode 7 through shutdown and back and its steady-tone reference | at most 0.5 dB |  |  |  |  | not measured |
| Largest fall of the output below the lower of the two settled levels of any step, whole run from mode 7 to 0 and back | at most 1 dB |  |  |  |  | not measured |
| Largest rise of the output above the higher of the two settled levels of any step, whole run from mode 7 to 0 and back | at most 0.5 dB |  |  |  |  | not measured |
| Largest distance of the output from its new level at the end of any step, whole run from mode 7 to 0 and back | at most 0.2 dB |  |  |  |  | not measured |
| Largest Vds, Vgd, Vgs or Vgb of the common-source devices, cascodes and source switches of every unit, on and off, over every cycle from the carrier's start to each mode's compression point (read to the first 0.25 dB step in mode 7, 0.5 dB in the others, at or past it) | at most 1.98 V | 1.911 | 1.83 | 2.003 |  | missed on the schematic |
| Largest drive in mode 7 that keeps Vds, Vgd, Vgs and Vgb of the power stage and the driver, and every terminal pair of an off bank switch, within 1.98 V, less mode 7's input compression point, found in 0.25 dB steps (a device already past 1.98 V with no drive is left to power_stress); binding once the swing limiter is in (stretch) | at least 3 dB | 1.229 | 5.784 | -0.5596 |  | missed on the schematic (stretch) |
| Most forward-biased bank junction, every mode up to 5 dB past its compression point | at most 0.4 V | 0.3424 | 0.2669 | 0.3806 |  | met on the schematic |
| Share of the power stage's current carried by the off cells, every mode up to 5 dB past its compression point | at most 1 % | 3.6e-05 | 0.00053 | 3.3e-07 |  | met on the schematic |
| Least ratio of the bias current and vbias_pa, settled after each supply ramp (1 and 100 us) and each enable edge, to their steady values | at least 0.95 | 1 | 1 | 1 |  | met on the schematic |
| Time from bias_en until vbias_pa, vbias_drv and vcas stay within 1% of their steady values, 32 clocks of 100 MHz | at most 320 ns | 136 | 170 | 123 |  | met on the schematic |
| Supply current of the bias block | at most 2 mA | 1.239 | 1.153 | 1.277 |  | met on the schematic |
| Idle current of the power stage in mode 7, within 25% of its tt value of 11.4 mA | at least 8.55, at most 14.25 mA | 11.02 | 10.07 | 12.5 |  | met on the schematic |
| Mode 7's compression point less mode 1's | at least 3 dB | 10.81 | 11.05 | 10.47 |  | met on the schematic |
| Mode 1's PAE over mode 7's at one output power, 10 dB under mode 7's compression point, driver and bias counted | at least 1.5 | 0.6914 | 0.2059 | 1.163 |  | missed on the schematic |
| Output 1 dB compression point of the model, mode 7 | at least 13 dBm | 17.24 | 15 | 16.77 |  | met on the schematic |
| Output 1 dB compression point of the model, mode 1 | at least 2 dBm | 6.463 | 3.987 | 6.339 |  | met on the schematic |
| Small-signal gain of the model, mode 7, 20 dB under its knee | at least 15 dB | 19.36 | 16.97 | 25.85 |  | met on the schematic |
| Small-signal gain of the model, mode 1, 20 dB under its knee | at least 6 dB | 9.991 | 8.216 | 15.63 |  | met on the schematic |
<!-- end of results -->

The drawn core is judged by `signoff run signoff/hoyden_pa_core.toml` (DRC in KLayout and Magic,
netgen LVS, extraction, one row on each cell and its planted layout fault). The power stage's row
runs on signoff's R+C extraction of it, and the banks' rows on their capacitance-only netlists,
because their R+C decks take about 20 minutes a corner. DRC, LVS, extraction and the planted layout
fault pass, and stage_gm with resistance (80.6 mS at ss_hot against 90) stands in signoff/pending as a
'tool:' item. The datasheet, doc/datasheet.md, gives the ports,
the modes with their match loss, the mode-change timing and the main curves.

## Release runs

`signoff run signoff/hoyden_pa_core.toml --release` was run at commit bf8becb on 2026-12-24 and
ended with `SIGNOFF FAIL hoyden_pa_core (not signed off): 5 passed; failed: spec; not applicable:
lef, rebuilt, goals`. Its only failure is stage_gm with resistance, 80.6 mS at ss_hot against
90. `signoff run signoff/hoyden_pa.toml --release` was started on the same commit and stopped after
two minutes, before any bench had ended, to give the machine to the clean-clone CI run, so it has
no last line. A release
cannot pass while these items stay open:

| Item | Figure | Open because |
|---|---|---|
| backoff_pae | 0.69 / 0.21 / 1.16 against 1.5 | out of reach with this network and a fixed driver, three attempts recorded (it may stand at a release) |
| power_stress | 2.003 V at ff_cold against 1.98 | mode 7's cascode and the on switches' gates at vdd; needs a swing limiter |
| step_dip | 1.02 dB at ss_hot against 1 | the cell swap from weight 3 to 4 on the redrawn core |
| whole_wake rows | no figure | the run from mode 7 to 0 and back stops at the bias's restart |
| stage_gm with R+C | 80.6 mS at ss_hot against 90 | Magic's R+C extraction at the source and drain strips ('tool:') |
| bank_q_c2 with R+C | 17.1 at ss_hot against 20 | recorded by hand; the banks' R+C decks are too long for CI ('tool:') |

## Running it

Two commands do all the set-up and the work on a fresh machine of this kind (run as root, since
the set-up installs Debian packages when a tool is missing):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer's d_cosim library and the bank-code table from the RTL, then runs the whole amplifier with its sequencer at the typical corner |
| `make test` | builds everything (the layout and its extraction too), runs the Python and Icarus tests (`python3 -m pytest -q tests`), then `signoff run signoff/hoyden_pa.toml` at every corner (the transistor benches, the model bench, the sequencer's testbench, reset test and OpenROAD flow) and, beside it, `signoff run signoff/hoyden_pa_core.toml` on the drawn core, whose output is printed after the first has ended |

`make sim BENCH=sparams CORNER=ss_hot` runs one bench at one corner while designing, and
`make loadpull` repeats the load-pull (about 20 minutes on 4 parallel jobs), `make loads` writes
the loads of every bank code at each corner, and `make crossings` runs the shortest benches at the
crossed corners into doc/crossings.rst. `make rc` runs the drawn cells' own rows with Magic's R+C
extraction at tt and ss_hot for doc/wiring.rst, and `make stress-mismatch` runs the stress bench
into 25 and 100 ohm at the three corners for doc/stress.rst. These targets are records made
outside CI.

signoff is a tool the project needs, installed on the machine. It runs the benches at the
typical, slow and fast corners, holds every figure to the specification's limits and prints a
verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed, with its reason, in signoff/pending, which the run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: driver, pa_unit, bank_c1, bank_c2, bias, and the levels above (power_stage, pi_network, hoyden_pa, the inductor model) |
| layout/ | the klayout.db script that draws power_stage, bank_c1 and bank_c2, and their Magic extraction with merged fingers |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model and its parameters at tt |
| flow/ | the OpenROAD flow settings and constraints of the sequencer on sky130_fd_sc_hd |
| benches/ | ngspice decks and their Python post-processing |
| hoyden_measure/ | compression, PAE, gain, stability and step measurements and the model fit in numpy |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, load-pull table and loads per corner, design review, design failures, crossings, CPU times and a picture of the layout |
| tests/ | pytest tests of the measurements, the model fit, the flow reports and the sequencer, the sequencer testbenches, and the planted faults |
