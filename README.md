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

 clk, rst_n, mode[2:0] --> [sequencer] --> bias_en, cell_en[2:0], c1[2:0], c2[2:0]
 bias_en --> [bias] --> vbias_drv, vbias_pa, vcas
```

Ldrv, Lchoke and Lser are lumped inductor models with a Q of 10 at 2.44 GHz
(spice/inductor.spice). They sit outside the drawn core. Every other resistor and capacitor is a
kit device.

## Results

The figures come from the clean-clone CI run (`bash .ci/run`) of commit 0e17452 on 2026-12-23,
which ran `signoff run signoff/hoyden_pa.toml` at every corner. The drawn power stage and both
banks are simulated from their extracted layout (capacitance only), while the driver, the bias,
the kit inverters and the output network's inductors and block capacitors stay schematic, which
is why signoff reports the rows as met on the schematic. Mismatch is 8 fixed-seed samples at tt,
and its column gives the worst sample. Bank codes are the load-pull table of doc/loadpull.rst.
After that run bank_c2's bottom devices moved from 1000 to 1050 um per pF to clear a Magic
contact rule, so its Q and residual moved slightly. Each missed row stands in signoff/pending
with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch (worst) |
|---|---|---|---|---|---|
| Mode 7 OCP1dB | >= 13 dBm | 17.10 | 14.81 | 17.83 | 16.35 |
| Mode 7 PAE at OCP1dB | >= 15 % | 29.2 | 23.3 | 31.4 | 27.6 |
| Mode 1 OCP1dB | >= 2 dBm | 6.49 | 3.73 | 8.14 | 5.57 |
| Mode 1 PAE at OCP1dB | >= 4 % | 8.5 | 6.3 | 10.3 | 7.6 |
| Mode 7 DC power at OCP1dB | <= 250 mW, tt | 173.8 |  |  |  |
| Least rise of OCP1dB, mode to mode | >= 0 dB | 0.70 | 0.62 | 0.71 |  |
| Mode 7 small-signal gain | >= 15 dB | 21.07 | 19.33 | 23.96 |  |
| Mode 1 small-signal gain | >= 6 dB | 10.88 | 9.73 | 12.82 |  |
| mu, modes 1 to 7 | >= 1 | 1.0063 | 1.0055 | 1.0073 |  |
| mu, intermediate states | >= 1 | 1.0063 | 1.0056 | 1.0073 |  |
| Input reflection (stretch) | <= -10 dB | -3.90 (missed) | -3.80 (missed) | -3.87 (missed) |  |
| Off bank switch, any two terminals | <= 1.98 V | 0.60 | 0.45 | 0.68 |  |
| Whole run, mode 7 gain | >= 15 dB | 21.57 | 19.99 | 24.39 |  |
| Spread of OCP1dB, mode 7 less mode 1 (project row) | >= 3 dB | 10.61 | 11.08 | 9.69 |  |
| Back-off PAE, mode 1 over mode 7 (project row) | >= 1.5 | 0.96 (missed) | 0.83 (missed) | 1.08 (missed) |  |
| Power devices at compression (project row) | <= 1.98 V | 1.82 | 1.62 | 2.09 (missed) |  |
| Most forward bank junction (project row) | <= 0.4 V | 0.361 | 0.278 | 0.421 (missed) |  |
| Off cells' share of the stage current (project row) | <= 1 % | 9.7e-06 | 1.3e-04 | 1.2e-07 |  |
| Whole run, largest dip at a step (project row) | <= 1 dB | 0.67 | 0.70 | 0.70 |  |
| Whole run, settling at the end of a step (project row) | <= 0.2 dB | 0.034 | 0.042 | 0.029 |  |
| Whole run against its reference (project row) | <= 0.5 dB | 0.011 | 0.020 | 0.011 |  |
| Idle current, mode 7 (project row) | 8.55 to 14.25 mA | 12.06 | 11.52 | 9.94 |  |
| Bias start-up ratio (project row) | >= 0.95 | 1.000 | 1.000 | 1.000 |  |
| Bias settling (project row) | <= 320 ns | 194 | 260 | 141 |  |
| Bias current (project row) | <= 2 mA | 1.67 | 1.46 | 1.74 |  |
| Least bank Q (project row) | >= 20 | 40.0 | 25.3 | 61.8 |  |
| Bank settling after a code edge (project row) | <= 80 ns | 42 | 70 | 33 |  |

The drawn core is judged by `signoff run signoff/hoyden_pa_core.toml` (DRC in KLayout and Magic,
netgen LVS, extraction, one row on each cell and its planted layout fault). In the run above
everything there passed except Magic's licon.7 rule in 146 tap contacts of bank_c2, which the
1050 um per pF width clears (`signoff run signoff/hoyden_pa_core.toml --only drc` on the changed
netlists). The model rows, the
sequencer's sign-off benches and flow and the datasheet are not built yet and are listed in
signoff/pending, as are the crossings that fail (doc/crossings.rst).

## Running it

Two commands do all the set-up and the work on a fresh machine of this kind (run as root, since
the set-up installs Debian packages when a tool is missing):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer's d_cosim library and the bank-code table from the RTL, then runs the whole amplifier with its sequencer at the typical corner |
| `make test` | builds everything (the layout and its extraction too), runs the Python and Icarus tests (`python3 -m pytest -q tests`), then `signoff run signoff/hoyden_pa.toml` at every corner and `signoff run signoff/hoyden_pa_core.toml` on the drawn core |

`make sim BENCH=sparams CORNER=ss_hot` runs one bench at one corner while designing, and
`make loadpull` repeats the load-pull (about 15 minutes on 4 parallel jobs), `make loads` writes
the loads of every bank code at each corner, and `make crossings` runs the shortest benches at the
crossed corners into doc/crossings.rst.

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
| benches/ | ngspice decks and their Python post-processing |
| hoyden_measure/ | compression, PAE, gain and stability measurements in numpy |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | load-pull table and loads per corner, design review, design failures, crossings, CPU times and a picture of the layout |
| tests/ | pytest tests of the measurements and the sequencer |
