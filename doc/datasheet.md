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
| Supply decoupling | at least 500 pF across vdd and vss at the macro's pins, which hold none of their own |

Every figure here is taken with an ideal supply. With vdd behind 1 nH and 0.1 ohm and no
decoupling at the pins, the amplifier is unstable (least mu 0.09 at tt and below 0 at ff_cold),
and 200 pF still leaves mode 7 at mu 0.98 at ff_cold. With 500 pF, mu stays within 0.001 and
the gains within 0.1 dB of the ideal supply's at the three corners (sparams deck run by hand with
that supply at commit fd6ec98).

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

Each mode applies its own bank codes, written from the load-pull of doc/loadpull.rst. A code is
the number of cells on in each bank. The figures are at tt from the clean-clone CI run of commit
bf8becb (compression_modes, sparams and stress benches), with the power stage and both banks
simulated from their capacitance-only extraction. The match loss is the loss of the pi network
alone between the drain and rf_out at 2.44 GHz. The largest safe input is the highest available
input power, in steps of 0.25 dB in mode 7 and 0.5 dB in the others, at which every device of the
power stage and the driver stays within 1.98 V between any two terminals, body included ("or
more" where no step of the staircase passed it).

| Mode | Units on | c1, c2 | Gain (dB) | OCP1dB (dBm) | PAE at OCP1dB (%) | Match loss (dB) | Largest safe input at tt / ff_cold (dBm) |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 0, 0 | 10.1 | 6.51 | 7.6 | 1.00 | -1.3 / -2.3 |
| 2 | 2 | 0, 1 | 14.4 | 10.94 | 15.4 | 1.03 | 0.1 / -2.1 or more |
| 3 | 3 | 3, 1 | 16.8 | 13.40 | 21.7 | 1.05 | 1.9 / -2.7 or more |
| 4 | 4 | 1, 2 | 18.3 | 14.97 | 25.8 | 1.09 | 2.5 / -5.1 |
| 5 | 5 | 3, 3 | 19.0 | 15.97 | 27.6 | 1.17 | 2.3 / -5.0 |
| 6 | 6 | 4, 5 | 19.1 | 16.66 | 27.2 | 1.39 | 1.3 / -5.8 |
| 7 | 7 | 4, 6 | 19.5 | 17.32 | 28.4 | 1.52 | 0.2 / -8.9 |

At ff_cold the drain of mode 7 swings furthest. Mode 7 compresses there at -8.3 dBm of input,
above its safe input of -8.9 dBm, so its cascode passes 1.98 V (2.003 V) just before compression.
At tt and ss_hot every mode's compression point is within the devices' 1.98 V, with mode 7's safe
input 1.2 dB and 5.8 dB past its input compression point (row overdrive_margin_m7, a stretch row).

![Gain and PAE against output power, every mode, tt](plots/compression.png)

## Back-off

Each mode is used up to its own compression point, so at a given output power the radio can pick
the mode with the best PAE. The table gives that best mode against mode 7 at the same output,
from the coarse passes and sweeps of the compression_modes run at tt (doc/plots/backoff.md, made by
scripts/plots.py from the clean-clone CI run of commit bf8becb). The coarse steps run 24 cycles with
5% of supply drift allowed, so the ratios are read to two digits.

| Back-off from mode 7's compression point | Output | Best mode | Its PAE | Mode 7's PAE | Ratio |
|---|---|---|---|---|---|
| 3 dB | 14.3 dBm | 4 | 24.9 % | 21.6 % | 1.15 |
| 6 dB | 11.3 dBm | 3 | 18.7 % | 15.3 % | 1.22 |
| 10 dB | 7.3 dBm | 3 | 11.5 % | 9.0 % | 1.28 |
| 15 dB | 2.3 dBm | 2 | 5.6 % | 4.0 % | 1.38 |

![Best PAE over the modes against mode 7's, tt](plots/backoff.png)

## Results

The table below is made by `python3 scripts/results.py build/signoff/hoyden_pa --write
doc/datasheet.md` from the same run as the README's. Figures are from the schematic where
signoff says so: the drawn power stage and both banks are simulated from their extracted layout
(capacitance only), and the driver, the bias, the kit inverters and the output network's
inductors and block capacitors stay schematic. Every figure needs these extracted cells
(see Layout): the schematic netlists of power_stage with pa_unit, bank_c1 and bank_c2 carry none
of the layout's capacitance, so with them the banks sit off their loads, the gains differ, and
mode 7 at ff_cold (4.44 dBm, 5.4 %) and mode 1 at ss_hot (1.83 dBm, 3.7 %) miss their compression
rows (`signoff sim --schematic` of compression_m7 and compression_m1 at commit fd6ec98). The
model rows are the model's own figures against the transistors, and the sequencer rows come from
the logic bench, the reset test and the flow.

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

![S-parameters and mu against frequency, modes 1, 4 and 7, tt](plots/sparams.png)

## Stress past compression and at 2:1 mismatch

Every device of the power stage (common-source device, cascode and source switch of every unit,
on and off) is held to 1.98 V between any two of its terminals, body included, at each mode's
compression point (row power_stress). The driver's two devices are probed and reported, and so
are all of them past compression. Into 50 ohm (stress bench, clean-clone CI run of commit bf8becb, every mode up to
5 dB past its compression point, every cycle read from the carrier's ramped start):

| Corner | At compression, largest of any power device (V) | 5 dB past: common-source / cascode / source switch (V) | 5 dB past: driver (V) | Off bank switch (V) | Most forward bank junction (V) | Mode 7's safe input less its input compression point (dB) |
|---|---|---|---|---|---|---|
| tt | 1.91 | 2.18 / 1.88 / 1.81 | 2.18 | 0.55 | 0.34 | 1.23 |
| ss_hot | 1.83 | 2.05 / 1.61 / 1.63 | 2.04 | 0.43 | 0.27 | 5.78 |
| ff_cold | 2.003 | 1.83 / 2.15 / 1.99 | 1.98 | 0.58 | 0.38 | -0.56 |

The common-source device's drain-to-gate voltage follows the gate swing and sets the limit at tt,
and the cascode's Vds sets it at ff_cold, so one coupling ratio of the cascode gate cannot serve
both corners. The table under Modes gives the safe input of every mode.

A hand near the antenna presents a 2:1 mismatch. The table gives the worst mode of each run into
25 and 100 ohm, from doc/stress.rst (`make stress-mismatch` at commit 25cf73c, whose circuits
are those of the CI run above). The safe input is the highest drive at which no device passes
1.98 V. doc/stress.rst gives every mode at every corner.

| Corner | Load (ohm) | Power stage at compression (V) | Power stage 5 dB past (V) | Driver 5 dB past (V) | Off bank switch (V) | Most forward bank junction (V) | Least safe input (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 2.25 | 2.30 | 2.20 | 0.44 | 0.25 | -8.10 (mode 7) |
| tt | 100 | 1.91 | 2.19 | 2.19 | 0.68 | 0.40 | -1.51 (mode 1) |
| ss_hot | 25 | 1.87 | 2.06 | 2.04 | 0.36 | 0.20 | -0.75 (mode 1) |
| ss_hot | 100 | 1.84 | 2.07 | 2.05 | 0.50 | 0.30 | -0.21 (mode 1) |
| ff_cold | 25 | 2.46 | 2.68 | 1.98 | 0.46 | 0.27 | -14.14 (mode 7) |
| ff_cold | 100 | 1.99 | 2.06 | 1.98 | 0.73 | 0.45 | -6.84 (mode 4) |

Into 25 ohm the power stage passes 1.98 V at mode 7's compression point at tt and ff_cold, and
into 100 ohm a bank junction goes 0.45 V forward at ff_cold. Only a limit on the drain
swing can hold these, and the radio must not drive the amplifier past its safe input until the
envelope detector and its limiter are built.

## Mode changes

The sequencer makes at most one move every 8 clocks (80 ns at 100 MHz). Rising power moves the
bank codes ahead of the weight, and falling power steps the weight down first and moves the
codes last, so no cell ever conducts into a load meant for fewer cells. With at most one unit
on, the codes go straight to the target's. With more units on they move one mode at a time,
ahead of each step up, so that no move changes the output by more than one unit's worth. A mode
must read the same on two clocks after its two-flip-flop synchroniser before it is taken.
Leaving mode 0 turns the bias on and waits 32 clocks (320 ns), and mode 0 steps the weight to
zero before it turns the bias off, leaving the codes where they are.

Each bank's seven identical cells take their own line, c1[6:0] and c2[6:0], as a thermometer
code from flip-flops in the sequencer: a code of k turns on cells 0 to k-1. A code move
therefore only adds cells or only removes them in each bank, and a registered line cannot
glitch through other codes as a decoder after a binary register could. With binary groups, a
move such as 100 to 011 turned four cells off and three on, and because a bank switch turns on
faster than it turns off the output fell up to 1.6 dB at such moves.

| Change | Moves | Time from the first move to the last |
|---|---|---|
| mode 1 to 7 | codes, then six steps up | 480 ns |
| mode 7 to 1 | six steps down, then codes | 480 ns |
| mode 3 to 7 | four times the next mode's codes and a step up | 560 ns |
| mode 7 to 3 | four steps down, then four code moves | 560 ns |
| mode 7 to 0 | seven steps down, then bias off | 560 ns |
| mode 0 to 7 with mode 7's codes still applied | bias on, then seven steps up | 320 ns + 480 ns |
| mode 0 to 7 after reset | bias on, codes, seven steps up | 320 ns + 560 ns |
| one mode up or down | codes and one step | 80 ns |

The whole amplifier runs with the sequencer in Verilator through d_cosim under a -15 dBm tone,
and every step of each sequence is read cycle by cycle (clean-clone CI run of commit bf8becb):

| Sequence | Corner | Mode 7 gain (dB) | Largest dip (dB) | Largest overshoot (dB) | Largest settling error (dB) |
|---|---|---|---|---|---|
| 1 to 7 to 1 | tt | 20.40 | 0.82 | 0.11 | 0.02 |
| 1 to 7 to 1 | ss_hot | 18.26 | 1.02 | 0.23 | 0.03 |
| 1 to 7 to 1 | ff_cold | 25.95 | 0.66 | 0.29 | 0.01 |
| 3 to 7 to 3 | tt | 20.40 | 0.72 | 0.10 | 0.02 |
| 3 to 7 to 3 | ss_hot | 18.26 | 0.91 | 0.45 | 0.02 |
| 3 to 7 to 3 | ff_cold | 25.95 | 0.52 | 0.29 | 0.02 |

The limits are 1 dB, 0.5 dB and 0.2 dB. The largest dip is at the cell swap from weight 3 to 4,
where the outgoing cells fade out over about 10 ns while the incoming cell fades in, and at ss_hot
it passes the limit by 0.02 dB. The run from mode 7 to 0 and back stops at the bias's restart with
a timestep too small, at every corner, so shutdown and wake have no figure yet.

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

The figures below are from the clean-clone CI run of commit bf8becb. The error is the model's
compression point less the transistors' own 12-point sweep, and the gains are the model's own
small-signal gains, which rows hold to the transistor limits (15 and 6 dB).

| Corner | Mode 7 OCP1dB of the model (dBm), error (dB) | Mode 1 OCP1dB of the model (dBm), error (dB) | Model gain, mode 7 / mode 1 (dB) | IMD3 (dBc) |
|---|---|---|---|---|
| tt | 17.24, 0.09 | 6.46, 0.05 | 19.36 / 9.99 | -28.1 |
| ss_hot | 15.00, 0.07 | 3.99, 0.03 | 16.97 / 8.22 | -26.3 |
| ff_cold | 16.77, 0.11 | 6.34, 0.15 | 25.85 / 15.63 | -53.6 |

IMD3 is the model's third-order product relative to one tone, for two tones 1 MHz apart at a
total average output 6 dB under mode 7's compression point. The model has no AM-PM term, so
IMD3 is only an estimate of the AM-AM part.

## Sequencer

The sequencer is rtl/hoyden_pa_sequencer.sv on sky130_fd_sc_hd. The stock OpenROAD flow
(scripts/flow.sh, flow/) places and routes it at 100 MHz against the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate: 371 cells, no routing violation, worst
setup slack 3.47 ns (slow) and worst hold slack 0.14 ns (fast), in the clean-clone CI run of
commit bf8becb. Its self-checking testbench around the model and its reset test pass with no
failure and no unknown output in the same run.

## Layout

The drawn core is power_stage, bank_c1 and bank_c2, drawn by layout/hoyden_pa_core.py with
klayout.db. The seven units stand in one row in the order 4 2 4 1 4 2 4 with a dummy at each end,
so the centroids of the three cells coincide. `make layout` draws the core and extracts it with
Magic (layout/extract.py, capacitance only) into build/extracted/power_stage.spice, bank_c1.spice
and bank_c2.spice, which take the place of the schematic netlists under the same subcircuit names
and pins. `signoff run signoff/hoyden_pa_core.toml` checks DRC
(KLayout and Magic), netgen LVS and the extracted re-simulation of each cell.

The wiring is sized from the currents of the stress bench in the clean-clone CI run of commit
bf8becb, every step up to 6.5 dB past each mode's compression point at every corner: 20.0 mA
average and 28.6 mA RMS in mode 1's unit at ff_cold, 96.6 mA average in the stage in mode 7, and
up to 11.6 mA RMS in a bank_c2 cell. A unit's drain
path has 312 mcon, 558 via1 and 162 via2 cuts, and its vss path 546 mcon, 918 via1, 264 via2 and
264 via3 cuts. The stage's vss and drain buses are 12 um of met3 under 12 um of met4 with a pin
over every unit. The layout script writes doc/wiring.rst from its own geometry, with every path's
current against the kit's limits at 90 C, and it stops when a path is over its limit. The worst
path is the power gate's met2 trunk at 0.79 of its limit.

The RF benches simulate the drawn cells from their capacitance-only extraction. With Magic's R+C
extraction the stage's transconductance falls from 93.8 to 81.0 mS at ss_hot, and bank_c2's least
Q from 27.0 to 17.1 (doc/wiring.rst, `make rc` and a core run with R+C on every cell, both by hand
on 2026-12-23). Most of the stage's loss sits in the tens of ohm that the extraction places
between each source or drain strip and its metal, where the strip's own contacts come to a few
ohm. Without those resistors the stage keeps 90.8 mS. Both items stay open (see below).

![Drawn core: power stage, bank_c1 and bank_c2](layout_core.png)

## Figures that stay unmet

| Item | Best figure | Reason |
|---|---|---|
| Mode 1 PAE over mode 7 at 10 dB back-off, limit 1.5 | 0.69 at tt, 0.21 at ss_hot, 1.16 at ff_cold | mode 1 is limited by its one unit's current at the highest load the network reaches and compresses close to 10 dB under mode 7; out of reach with this network and a fixed driver, three attempts in doc/failures.rst. The best mode at each output power gives 1.28 at 10 dB (table above) |
| Power devices within 1.98 V at compression, every device | 2.003 V at ff_cold | mode 7's cascode on the redrawn core, and the on source switches' gates at vdd with a few mV of ripple; a swing limiter and a switch drive under vdd are the fixes |
| Largest dip at a step of the whole run, limit 1 dB | 1.02 dB at ss_hot | the cell swap from weight 3 to 4; 0.90 dB before the core was redrawn |
| Whole run from mode 7 to 0 and back | no figure | the run stops at the bias's restart with a timestep too small (doc/failures.rst, Restart after mode 0) |
| stage_gm with the wiring's resistance, limit 90 mS | 81.0 mS at ss_hot | Magic's R+C extraction places tens of ohm at each source and drain strip; 90.8 mS without those resistors |
| bank_c2's Q with the wiring's resistance, limit 20 | 17.1 at ss_hot | not split between the wiring and the extraction's contact resistors |
| Overdrive margin of mode 7 (stretch), 3 dB | 1.23 dB at tt, 5.78 dB at ss_hot, -0.56 dB at ff_cold | needs the swing limiter |

At the four crossings of the corners (ss at -40 C, ff at 85 C and 1.62 V, and the passives against the
transistors), each block's shortest bench met every row it carries, in doc/crossings.rst made at
commit bf8becb. The thinnest is mode 1 at ff_hot, 2.71 dBm and 4.23% against 2 dBm and 4%.

Plots are made by `make plots` (scripts/plots.py) from the tt runs of the clean-clone CI run of
commit bf8becb, and the layout picture by doc/layout_png.py.
