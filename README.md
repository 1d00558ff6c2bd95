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

All figures come from the schematic (kit devices, estimated wire loads, no extracted layout) in
the run of `signoff run signoff/hoyden_pa.toml` that CI made on 2026-12-22, with the bank codes of
the load-pull table in doc/loadpull.rst. A dash is a figure that the bench could not measure at
that corner, for the reason given in signoff/pending. Mismatch is 8 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ff_cold | Mismatch (worst) |
|---|---|---|---|---|---|
| Mode 7 OCP1dB | >= 13 dBm | 15.10 | - | - | 14.80 |
| Mode 7 PAE at OCP1dB | >= 15 % | 35.3 | - | - | 34.5 |
| Mode 1 OCP1dB | >= 2 dBm | 15.12 | - | - | 15.05 |
| Mode 1 PAE at OCP1dB | >= 4 % | 28.4 | - | - | 27.4 |
| Mode 7 DC power at OCP1dB | <= 250 mW, tt | 91.4 | | | |
| Least rise of OCP1dB, mode to mode | >= 0 dB | -2.39 (missed) | - | - | |
| Mode 7 small-signal gain | >= 15 dB | 23.6 | 18.8 | 32.3 | |
| Mode 1 small-signal gain | >= 6 dB | 9.2 | 3.45 (missed) | 18.4 | |
| mu, modes 1 to 7 | >= 1 | 1.043 | 1.047 | 1.038 | |
| mu, intermediate states | >= 1 | 1.043 | 1.047 | 1.038 | |
| Input reflection (stretch) | <= -10 dB | -4.67 (missed) | -4.51 (missed) | -4.63 (missed) | |
| Off bank switch, any two terminals | <= 1.98 V | 0.58 | 0.44 | 0.77 | |
| Whole run, mode 7 gain | >= 15 dB | 23.45 | 20.44 | 29.17 | |
| Whole run against its reference (project row) | <= 0.5 dB | 0.008 | 0.006 | 0.012 | |
| Least bank Q (project row) | >= 20 | 26.2 | 29.8 | 21.2 | |
| Bank settling after a code edge (project row) | <= 80 ns | 45 | 69 | 37 | |

The model rows, the sequencer's signoff benches and flow, the layout and the planted faults are
not built yet and are listed in signoff/pending. The compression benches find each mode's knee
with a short first pass (AC gain, then a coarse staircase 3 dB a step) and place the 12-point
sweep so that the knee falls near its seventh point. At ss_hot the supply current of the sweep
still moves by more than 1% within a step in modes 1 and 7, so those figures stay open until the
bias settles faster.

## Running it

Two commands do all the set-up and the work on a fresh machine of this kind (run as root, since
the set-up installs Debian packages when a tool is missing):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer's d_cosim library and the bank-code table from the RTL, then runs the whole amplifier with its sequencer at the typical corner |
| `make test` | builds everything, runs the Python and Icarus tests (`python3 -m pytest -q tests`) and then `signoff run signoff/hoyden_pa.toml` at every corner |

`make sim BENCH=sparams CORNER=ss_hot` runs one bench at one corner while designing, and
`make loadpull` repeats the load-pull (about 1.5 hours on 5 parallel jobs).

signoff is a tool the project needs, installed on the machine. It runs the benches at the
typical, slow and fast corners, holds every figure to the specification's limits and prints a
verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed, with its reason, in signoff/pending, which the run prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: driver, pa_unit, bank_c1, bank_c2, bias (leaf cells), and the levels above (power_stage, pi_network, hoyden_pa, the inductor model) |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and their Python post-processing |
| hoyden_measure/ | compression, PAE, gain and stability measurements in numpy |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | load-pull table, design review, design failures and CPU times |
| tests/ | pytest tests of the measurements and the sequencer |
