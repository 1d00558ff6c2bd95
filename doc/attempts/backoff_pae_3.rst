Back-off efficiency, third attempt
==================================

On the drawn core with the bias that holds over corners, mode 1 at the highest load the network
reaches (27.7 ohm, set by bank_c2's off residual of 1.08 pF in 2.99 pF) gave 0.94 at tt, 0.69 at
ss_hot and 1.25 at ff_cold (clean-clone CI run of commit c3e6a1e). Mode 1 needs -1.5 dBm of drive,
so the driver draws 11 of its 27 mA. A 3 nH series inductor reaches only 36.9 ohm and loses mode
7's 11.6 ohm. With no residual at all the top load would be about 47.5 ohm and the ratio about
1.44 by estimate, so 1.5 is out of reach with this network and a driver that does not scale with
mode. On the redrawn core the wiring's drain capacitance lowered the top load to 23.8 ohm, and the
clean-clone CI run of commit bf8becb gave 0.69 at tt, 0.21 at ss_hot and 1.16 at ff_cold.
