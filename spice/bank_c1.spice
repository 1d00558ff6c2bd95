* bank_c1: drain-side switched shunt bank of the output match

.subckt bank_c1 top vdd vss t0 t1 t2 t3 t4 t5 t6

* fixed part, 0.10 pF, bottom plate (c1) on vss
xfixed top vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Seven identical cells on a thermometer code: code k turns on t0 to t(k-1), so a code
* move only adds cells or only removes them. Their p-wells, and those of the two
* dummies at the ends of the row, share one deep n-well (dnw) split by n-well fences.
xt0 top vdd vss t0 dnw bank_c1_cell
xt1 top vdd vss t1 dnw bank_c1_cell
xt2 top vdd vss t2 dnw bank_c1_cell
xt3 top vdd vss t3 dnw bank_c1_cell
xt4 top vdd vss t4 dnw bank_c1_cell
xt5 top vdd vss t5 dnw bank_c1_cell
xt6 top vdd vss t6 dnw bank_c1_cell

.ends bank_c1


* One switched cell: a MIM capacitor in series with a three-high NMOS stack.
* Every size follows the cell capacitance, so a retuned unit changes only
* cell (pF) and the number of cells in each unit. Three devices keep each off
* device near 0.5 V at 1.8 V on top; each sits in its own p-well so that its
* body follows its own share of the swing.
.subckt bank_c1_cell top vdd vss bit dnw
.param cell = 0.3

* MIM side, 2 fF/um2 on a side that the model widens by 0.15 um
.param side = {sqrt(cell/2e-3) - 0.15}

* Bottom device 1400 um per pF of cell, for an on-state Q near 35 at ss_hot.
* Each level above is 1.5x wider, so that an off stack divides its voltage
* evenly against the parasitics of the inner nodes.
.param wlow = {1400*cell}
.param wmid = {1.5*wlow}
.param wtop = {1.5*wmid}

* four devices a level, 5 um fingers
.param wdlow = {wlow/4} nflow = {max(2, floor(wdlow/5 + 0.5))}
.param wdmid = {wmid/4} nfmid = {max(2, floor(wdmid/5 + 0.5))}
.param wdtop = {wtop/4} nftop = {max(2, floor(wdtop/5 + 0.5))}

* res_high_po_0p35 lengths, about 996 ohm/um plus 964 ohm of heads
.param rheads = 964 rperum = 996
* gates: 22 ns against 1.5 fF/um, the limit both for settling at ss_hot and
* for the off-state loss at ff_cold
.param lgtop = {(22e-9/(1.5e-15*wtop) - rheads)/rperum}
.param lgmid = {(22e-9/(1.5e-15*wmid) - rheads)/rperum}
.param lglow = {(22e-9/(1.5e-15*wlow) - rheads)/rperum}
* drain-source 8 kohm pF, body 5 kohm pF, deep n-well 50 kohm pF a p-well
.param lds = {(8e3/cell - rheads)/rperum}
.param lbody = {(5e3/cell - rheads)/rperum}
.param ldnw = {(50e3/(3*cell) - rheads)/rperum}

* Bottom plate (c1) on top, so that its substrate parasitic lands on the driven
* node. The kit's MIM model is a pure capacitor with no plate or via
* resistance, so the bank Q comes from the switches and their bias alone.
xcap plate top sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* Each level is four devices because the model gives every instance one fixed
* body resistance; a single wide device would add a body loss at 2.44 GHz that
* a layout tapped along every finger does not have. The four are one instance
* with m=4, which divides that resistance as four devices do and costs a quarter
* of the simulation time, and mult=4 gives the kit's mismatch of four devices.
xtop plate gtop s1 ptop sky130_fd_pr__nfet_01v8 l=0.15 w={wdtop} nf={nftop}
+ ad={floor((nftop+1)/2)*wdtop/nftop*0.29} as={floor((nftop+2)/2)*wdtop/nftop*0.29}
+ pd={2*floor((nftop+1)/2)*(wdtop/nftop+0.29)} ps={2*floor((nftop+2)/2)*(wdtop/nftop+0.29)}
+ mult=4 m=4

xmid s1 gmid s2 pmid sky130_fd_pr__nfet_01v8 l=0.15 w={wdmid} nf={nfmid}
+ ad={floor((nfmid+1)/2)*wdmid/nfmid*0.29} as={floor((nfmid+2)/2)*wdmid/nfmid*0.29}
+ pd={2*floor((nfmid+1)/2)*(wdmid/nfmid+0.29)} ps={2*floor((nfmid+2)/2)*(wdmid/nfmid+0.29)}
+ mult=4 m=4

xlow s2 glow vss plow sky130_fd_pr__nfet_01v8 l=0.15 w={wdlow} nf={nflow}
+ ad={floor((nflow+1)/2)*wdlow/nflow*0.29} as={floor((nflow+2)/2)*wdlow/nflow*0.29}
+ pd={2*floor((nflow+1)/2)*(wdlow/nflow+0.29)} ps={2*floor((nflow+2)/2)*(wdlow/nflow+0.29)}
+ mult=4 m=4

* gate bias; an off gate floats at the midpoint of its device
xrgtop gtop bit vss sky130_fd_pr__res_high_po_0p35 l={lgtop}
xrgmid gmid bit vss sky130_fd_pr__res_high_po_0p35 l={lgmid}
xrglow glow bit vss sky130_fd_pr__res_high_po_0p35 l={lglow}

* drain-source bias, across each device so that each sees only its own share of the swing
xrdtop plate s1 vss sky130_fd_pr__res_high_po_0p35 l={lds}
xrdmid s1 s2 vss sky130_fd_pr__res_high_po_0p35 l={lds}
xrdlow s2 vss vss sky130_fd_pr__res_high_po_0p35 l={lds}

* body bias, each p-well to its own source
xrbtop ptop s1 vss sky130_fd_pr__res_high_po_0p35 l={lbody}
xrbmid pmid s2 vss sky130_fd_pr__res_high_po_0p35 l={lbody}
xrblow plow vss vss sky130_fd_pr__res_high_po_0p35 l={lbody}

* the bank's deep n-well, fed from vdd: one resistor a cell in place of one
* a level, so three times the conductance
xrdnw dnw vdd vss sky130_fd_pr__res_high_po_0p35 l={ldnw}

* Well junctions. Magic extracts the junctions of the p-wells and of the deep
* n-well as capacitance and the kit's diodes are no device that it draws, so
* they are left to the extracted netlist rather than written here.

.ends bank_c1_cell
