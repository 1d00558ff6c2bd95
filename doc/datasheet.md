# hoyden-pa datasheet

hoyden-pa is a 2.4 GHz class-AB power amplifier for the radio of a SKY130 wireless
microcontroller. A common-source driver feeds seven identical cascode power units in cells of
weight 4, 2 and 1, and a CLC pi network with two switched shunt banks matches the common drain to
the 50 ohm antenna port. A 3-bit power mode sets how many units conduct, and a small sequencer
moves the cells and the bank codes together, so that each mode sees its own load. Mode 7 takes the
lowest load for the most power, and the low modes take higher loads, where their single units
still reach a useful efficiency.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V (1.8 V typical), one supply for the analog core and the logic |
| Temperature | -40 to 85 C |
| RF band | 2.40 to 2.48 GHz |
| Source and load | 50 ohm |
| Clock | 100 MHz |
| Process corners signed off | tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ff_cold (ff, 1.98 V, -40 C, resistors and capacitors low), and 8 fixed-seed mismatch samples at tt |

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm | RF drive |
| rf_out | output | 50 ohm, 0 V DC | antenna port |
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | | |
| clk | input | 1.8 V CMOS | sequencer clock, 100 MHz |
| rst_n | input | 1.8 V CMOS | asynchronous assert, synchronous release |
| mode[2:0] | input | 1.8 V CMOS | 0 is shutdown, 1 to 7 enable a cell weight of 1 to 7 |

## Modes

Each mode applies its own bank codes, written from the load-pull of doc/loadpull.rst. The
figures are at tt from the clean-clone CI run of commit ea0c0a9 (compression_modes, sparams and
stress benches), with the power stage and both banks simulated from their extracted layout. The
match loss is the loss of the pi network alone between the drain and rf_out at 2.44 GHz. The
largest safe input is the highest available input power at which both power devices stay within
1.98 V between any two terminals.

| Mode | Units on | c1, c2 | Gain (dB) | OCP1dB (dBm) | PAE at OCP1dB (%) | Match loss (dB) | Largest safe input at tt / ff_cold (dBm) |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 0, 0 | 11.8 | 6.65 | 9.0 | 1.03 | -0.3 / -1.8 |
| 2 | 2 | 1, 1 | 16.5 | 11.01 | 17.6 | 1.04 | 0.6 / -3.4 |
| 3 | 3 | 1, 2 | 18.9 | 13.19 | 22.7 | 1.08 | 0.3 / -5.1 |
| 4 | 4 | 1, 3 | 20.3 | 14.65 | 25.8 | 1.14 | 0.4 / -7.7 |
| 5 | 5 | 4, 3 | 21.5 | 15.70 | 29.2 | 1.15 | 0.1 / -7.4 |
| 6 | 6 | 7, 4 | 21.9 | 16.38 | 29.5 | 1.25 | 0.4 / -6.0 |
| 7 | 7 | 5, 6 | 21.9 | 17.17 | 29.6 | 1.48 | -0.4 / -10.1 |

At ff_cold the drain of mode 7 swings furthest, so that corner sets the safe input. Mode 7
compresses there at {ICPFF} dBm of input, under its safe input of {SAFEFF} dBm, so every mode's
compression point is within the devices' 1.98 V at every corner.

![Gain and PAE against output power, every mode, tt](plots/compression.png)

## Results

The table below is made by `python3 scripts/results.py build/signoff/hoyden_pa --write
doc/datasheet.md` from the same run as the README's. Figures are from the schematic where
signoff says so: the drawn power stage and both banks are simulated from their extracted layout
(capacitance only), and the driver, the bias, the kit inverters and the output network's
inductors and block capacitors stay schematic. The model rows are the model's own figures against
the transistors, and the sequencer rows come from the logic bench, the reset test and the flow.

<!-- results: made by scripts/results.py -->
<!-- end of results -->

![S-parameters and mu against frequency, modes 1, 4 and 7, tt](plots/sparams.png)

## Mode changes

The sequencer makes at most one move every 8 clocks (80 ns at 100 MHz). Rising power moves the
bank codes first and then steps the weight up one unit a move. Falling power steps the weight
down first and moves the codes last, so no cell ever conducts into a load meant for fewer cells.
A mode must read the same on two clocks after its two-flip-flop synchroniser before it is taken.
Leaving mode 0 turns the bias on and waits 32 clocks (320 ns), in which the bias settles within
125 to 224 ns over the corners, and mode 0 steps the weight to zero before it turns the bias off.

| Change | Moves | Time from the first move to the last |
|---|---|---|
| mode 1 to 7 | codes, then six steps up | 480 ns |
| mode 7 to 1 | six steps down, then codes | 480 ns |
| mode 0 to 7 | bias on, codes, seven steps up | 320 ns + 560 ns |
| one mode up or down | codes and one step | 80 ns |

Through every step of the whole run (mode 1 to 7 and back, -15 dBm tone, the sequencer in
Verilator through d_cosim), the output falls at most 0.69 dB below the lower of its two levels
and is within 0.03 dB of its new level at the end of each step.

![Output through the whole run's mode steps, tt](plots/whole.png)

## Behavioural model

model/hoyden_pa_model.sv is a real-number SystemVerilog model for the radio's system
simulations. It takes the sequencer's outputs as its state: the enabled cells give the weight w,
and the applied bank codes give the mode k whose load is in the network. Each mode has a
small-signal gain, a Rapp curve with a bounded class-AB expansion term, and a supply current that
rises with the output amplitude, and every intermediate state (w below k) is scaled from mode k.

| Parameter | Meaning |
|---|---|
| gain_db | small-signal gain of mode k at its own codes |
| a_sat_v | saturation amplitude at rf_out, peak volts in 50 ohm |
| smoothness | Rapp smoothness p |
| expansion | class-AB expansion ahead of the knee |
| slope_ma_v | supply current per volt of output amplitude |
| i_fixed_ma, i_unit_ma | driver and bias current, and idle current per unit |

The model bench (benches/model.py) fits these at each corner from short block simulations (an AC
point, a coarse drive staircase and a fine one around each mode's knee) and compares the model
in Icarus with the 12-point transistor sweeps of modes 1 and 7, which the fit never sees.
model/hoyden_pa_model_tt.params holds a tt fit for simulations that give no parameter file.

| Corner | Mode 7 OCP1dB, model / transistors (dBm) | Mode 1 OCP1dB, model / transistors (dBm) | IMD3 (dBc) |
|---|---|---|---|
{MODELROWS}

IMD3 is the model's third-order product relative to one tone, for two tones 1 MHz apart at a
total average output 6 dB under mode 7's compression point. The model has no AM-PM term, so
IMD3 is only an estimate of the AM-AM part.

## Sequencer

The sequencer is rtl/hoyden_pa_sequencer.sv on sky130_fd_sc_hd. The stock OpenROAD flow
(scripts/flow.sh, flow/) places and routes it at 100 MHz against the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate: {FLOW}. Its self-checking testbench
around the model and its reset test pass with no failure and no unknown output.

## Layout

The drawn core is power_stage, bank_c1 and bank_c2, drawn by layout/hoyden_pa_core.py with
klayout.db. The seven units stand in one row in the order 4 2 4 1 4 2 4 with a dummy at each end,
so the centroids of the three cells coincide. `signoff run signoff/hoyden_pa_core.toml` checks DRC
(KLayout and Magic), netgen LVS and the extracted re-simulation of each cell.

![Drawn core: power stage, bank_c1 and bank_c2](layout_core.png)

## Figures that stay unmet

| Item | Best figure | Reason |
|---|---|---|
| Mode 1 PAE over mode 7 at 10 dB back-off, limit 1.5 | {BACKOFF} | mode 1 is limited by its one unit's current and compresses close to 10 dB under mode 7, where the ratio is read; three attempts in doc/failures.rst |
| Crossed corners | {CROSS} | doc/crossings.rst |
| Planted circuit fault that moves a model figure | none caught | the model is refitted to each circuit and followed three slips tried in the driver and the bias; doc/failures.rst |

Plots are made by `make plots` (scripts/plots.py) from the tt runs of the clean-clone CI run of
commit ea0c0a9, and the layout picture by doc/layout_png.py.
