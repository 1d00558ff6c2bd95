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

The figures come from the clean-clone CI run (`bash .ci/run`) of commit c3e6a1e on 2026-12-23,
which ran `signoff run signoff/hoyden_pa.toml` at every corner and over 8 fixed-seed mismatch
samples at tt (the Mismatch column gives the least and greatest sample). The drawn power stage
and both banks are simulated from their extracted layout (capacitance only), while the driver,
the bias, the kit inverters and the output network's inductors and block capacitors stay
schematic, which is why signoff reports most rows as met on the schematic. Bank codes are the
load-pull table of doc/loadpull.rst. The Status column is signoff's own verdict, and each row
that is missed or not measured stands in signoff/pending with its reason. The table is made by
`python3 scripts/results.py build/signoff/hoyden_pa --write README.md` from that run's
spec/values.csv and spec/table.md.

<!-- results: made by scripts/results.py -->
| Row | Limit | tt | ss_hot | ff_cold | Mismatch | Status |
|---|---|---|---|---|---|---|
| Output 1 dB compression point, mode 7 | at least 13 dBm | 17.29 | 15.18 | 16.19 |  | met on the schematic |
| PAE at the mode 7 compression point, driver and bias counted | at least 15 % | 29.83 | 24.06 | 27.03 |  | met on the schematic |
| Output 1 dB compression point, mode 1 | at least 2 dBm | 6.809 | 4.36 | 6.566 |  | met on the schematic |
| PAE at the mode 1 compression point, driver and bias counted | at least 4 % | 8.923 | 6.63 | 9.335 |  | met on the schematic |
| DC power at the mode 7 compression point | at most 250 mW | 178.2 |  |  |  | met on the schematic |
| Smallest rise of the compression point from each mode to the next, modes 1 to 7 | at least 0 dB | 0.6605 | 0.5733 | 0.8907 |  | met on the schematic |
| Small-signal gain at 2.44 GHz, mode 7 | at least 15 dB | 21.43 | 19.06 | 28.08 |  | met on the schematic |
| Small-signal gain at 2.44 GHz, mode 1 | at least 6 dB | 11.29 | 9.537 | 17.05 |  | met on the schematic |
| Least stability factor mu from 0.1 to 10 GHz, modes 1 to 7 | at least 1 | 1.07 | 1.063 | 1.078 |  | met on the schematic |
| Least stability factor mu from 0.1 to 10 GHz, every intermediate state of the sequencer | at least 1 | 1.069 | 1.063 | 1.076 |  | met on the schematic |
| Input reflection from 2.40 to 2.48 GHz, every mode (stretch) | at most -10 dB | -22.76 | -18.49 | -22.37 |  | met on the schematic (stretch) |
| Largest voltage across any two terminals of an off bank switch, every mode | at most 1.98 V | 0.5924 | 0.4567 | 0.603 |  | met on the schematic |
| Mode 7 gain of the whole amplifier run with its sequencer, typical corner | at least 15 dB | 22.4 |  |  |  | met on the schematic |
| Mode 7 gain of the whole amplifier run with its sequencer | at least 15 dB | 22.4 | 20.37 | 27.56 |  | met on the schematic |
| Mode 7 compression point over mismatch | at least 13 dBm |  |  |  | 16.82 to 17.51 | met on the schematic |
| Mode 7 PAE over mismatch | at least 15 % |  |  |  | 29.04 to 29.91 | met on the schematic |
| Mode 1 compression point over mismatch | at least 2 dBm |  |  |  | 6.295 to 7.089 | met on the schematic |
| Mode 1 PAE over mismatch | at least 4 % |  |  |  | 7.334 to 9.04 | met on the schematic |
| Model against transistors, mode 7 compression point, absolute difference | at most 0.5 dB | 0.04245 | 0.06849 | 0.2114 |  | met on the schematic |
| Model against transistors, mode 1 compression point, absolute difference | at most 0.5 dB | 0.01844 | 0.02918 | 0.1565 |  | met on the schematic |
| IMD3 from the model, 6 dB below the mode 7 compression point (stretch) | at most -25 dBc | -30.13 | -27.54 | -42.79 |  | met on the schematic (stretch) |
| Failed checks of the self-checking sequencer bench around the model | at most 0 | 41 |  |  |  | missed |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  |  |  | met |
| Routing violations of the sequencer in the sky130_fd_sc_hd flow | at most 0 | 0 |  |  |  | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 ns | 4.835 |  |  |  | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 ns | 0.1112 |  |  |  | met |
| Least Q of either bank at 2.44 GHz, every code | at least 20 | 42.02 | 26.58 | 62.29 |  | met |
| Time from a code edge until a bank's impedance stays within 1% of its final value | at most 80 ns | 42.54 | 70 | 33.52 |  | met on the schematic |
| Largest difference between the whole run's gains and its steady-tone reference held by DC levels, modes 1 and 7 | at most 0.5 dB | 0.02604 | 0.02949 | 0.0245 |  | met on the schematic |
| Largest fall of the whole run's output below the lower of the two settled levels of any step | at most 1 dB | 0.7671 | 0.8967 | 0.6814 |  | met on the schematic |
| Largest rise of the whole run's output above the higher of the two settled levels of any step | at most 0.5 dB | 0.02754 | 0.3025 | 0.1615 |  | met on the schematic |
| Largest distance of the whole run's output from its new level at the end of any step | at most 0.2 dB | 0.01856 | 0.03548 | 0.02225 |  | met on the schematic |
| Largest Vds, Vgd or Vgs of either power device at each mode's compression point | at most 1.98 V | 1.829 | 1.748 | 1.953 |  | met on the schematic |
| Most forward-biased bank junction, every mode up to 5 dB past its compression point | at most 0.4 V | 0.3586 | 0.2796 | 0.393 |  | met on the schematic |
| Share of the power stage's current carried by the off cells, every mode up to 5 dB past its compression point | at most 1 % | 7.6e-06 | 0.00012 | 8.9e-08 |  | met on the schematic |
| Least ratio of the bias current and vbias_pa, settled after each supply ramp (1 and 100 us) and each enable edge, to their steady values | at least 0.95 | 1 | 1 | 1 |  | met on the schematic |
| Time from bias_en until vbias_pa, vbias_drv and vcas stay within 1% of their steady values, 32 clocks of 100 MHz | at most 320 ns | 136 | 173 | 123 |  | met on the schematic |
| Supply current of the bias block | at most 2 mA | 1.239 | 1.153 | 1.277 |  | met on the schematic |
| Idle current of the power stage in mode 7, within 25% of its tt value of 11.4 mA | at least 8.55, at most 14.25 mA | 11.02 | 10.07 | 12.5 |  | met on the schematic |
| Mode 7's compression point less mode 1's | at least 3 dB | 10.49 | 10.82 | 9.626 |  | met on the schematic |
| Mode 1's PAE over mode 7's at one output power, 10 dB under mode 7's compression point, driver and bias counted | at least 1.5 | 0.9382 | 0.69 | 1.248 |  | missed on the schematic |
<!-- end of results -->

The drawn core is judged by `signoff run signoff/hoyden_pa_core.toml` (DRC in KLayout and Magic,
netgen LVS, extraction, one row on each cell and its planted layout fault). The power stage's row
runs on signoff's R+C extraction of it, and the banks' rows on their capacitance-only netlists,
because their R+C decks take about 20 minutes a corner. CORE_VERDICT The datasheet, doc/datasheet.md, gives the ports,
the modes with their match loss, the mode-change timing and the main curves.

## Running it

Two commands do all the set-up and the work on a fresh machine of this kind (run as root, since
the set-up installs Debian packages when a tool is missing):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer's d_cosim library and the bank-code table from the RTL, then runs the whole amplifier with its sequencer at the typical corner |
| `make test` | builds everything (the layout and its extraction too), runs the Python and Icarus tests (`python3 -m pytest -q tests`), then `signoff run signoff/hoyden_pa.toml` at every corner (the transistor benches, the model bench, the sequencer's testbench, reset test and OpenROAD flow) and `signoff run signoff/hoyden_pa_core.toml` on the drawn core |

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
