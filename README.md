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

RESULTS_TABLE

## Running it

Two commands do all the set-up and the work on a fresh machine of this kind (run as root, since
the set-up installs Debian packages when a tool is missing):

| Command | What it does |
|---|---|
| `make whole` | builds the sequencer's d_cosim library and the bank-code table from the RTL, then runs the whole amplifier with its sequencer at the typical corner |
| `make test` | builds everything, runs the Python and Icarus tests (`python3 -m pytest -q tests`) and then `signoff run signoff/hoyden_pa.toml` at every corner |

`make sim BENCH=sparams CORNER=ss_hot` runs one bench at one corner while designing, and
`make loadpull` repeats the load-pull (about half an hour on 5 cores).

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
