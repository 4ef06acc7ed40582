# MUX2I and the inverter

hewfet_mux2i_1 is the inverting 2:1 multiplexer of the thesis "A High Performance Modulo 2^n+1 Squarer Design Based on Carbon Nanotube Technology" (Section 3.4.2, Figure 17(b) without its output inverter), Y = !(S ? A1 : A0). It takes its select both ways round, S and S_N = !S, because in the column the XOR-XNOR that forms P gives P and P_N on its X and XN pins. The cell is two clocked inverters on one output, one for each data input. hewfet_inv_1 is a plain inverter, which gives C_N to the mux in the column.

| Device | Gate | Between | W (um) |
|---|---|---|---|
| MPA1, MPSN | A1, S_N | VPWR, p1 and Y, in series | 1.0 |
| MNA1, MNS | A1, S | Y, n1 and VGND, in series | 0.65 |
| MPA0, MPS | A0, S | Y, p0 and VPWR, in series | 1.0 |
| MNSN, MNA0 | S_N, A0 | Y, n0 and VGND, in series | 0.65 |
| MP1, MN1 (inverter) | A | Y and VPWR, Y and VGND | 1.0, 0.65 |

Every L is 0.15 um. The sizes are those of the kit's mux2i_1 and inv_1, which use pfet_01v8_hvt pull-ups and make S_N inside the cell with an inverter of their own.

Only legal select states are applied anywhere (signoff's `legal = "S ^ S_N"`). With S = S_N both branches drive Y at once, and the output is not the function.

## Layout of MUX2I

The cell is 8 sites wide (3.68 by 5.44 um, 20.02 um2, against 10.01 um2 for mux2i_1 at half our height). A branch pulls down through S and up through S_N, or the other way round, so no order of four gate columns serves both rows. The n row is VGND -S- n1 -A1- Y -S_N- n0 -A0- VGND and the p row, one column to the right, VPWR -A1- p1 -S_N- Y -A0- p0 -S- VPWR. The gate columns then read S (n row only), A1, S_N, A0 and S (p row only). Y is one strap in each row and the supplies close both ends.

- The first two pads (S, A1) are both high, 0.52 um apart, so that S_N can pass under them. The rest alternate: S_N low, A0 high, S low.
- S enters on li1 at 2.89 um straight to its n-row pad. A via stack on the lane, 0.66 um from the edge and clear of the router's landing, takes S over a met2 bus to the p-row pad at the far end.
- S_N enters at 0.85 um, where the XOR-XNOR's XN leaves. It climbs on li1 beside the n row, clear of the VGND strap, and runs in the gap under the two high pads to its low pad.
- A1 enters at 3.91 um on two mcons and reaches the mcons beside its pad on a met1 bar over the p row.
- A0 leaves its pad on an li1 lane at 2.89 um to the right edge, over the last S pad.
- Y joins its two straps on met1 and runs along the bottom of the n row to its pin at 1.19 um on the right.

Every strap holds two licons or more, and every gate contact, mcon and via1 joint has two cuts.

## Layout of the inverter

The inverter is 3 sites wide (1.38 by 5.44 um, 7.51 um2, against 3.75 um2 for inv_1). A enters at 2.21 um to a low pad. Y joins its straps on an li1 column moved right past the pad and leaves at 2.89 um, so an inverter placed mirrored beside the mux faces A0 on the same row.

## Figures

| Figure | hewfet_mux2i_1 | mux2i_1 | hewfet_inv_1 | inv_1 |
|---|---|---|---|---|
| Size (um) | 3.68 x 5.44 | 3.68 x 2.72 | 1.38 x 5.44 | 1.38 x 2.72 |
| Area (um2) | 20.02 | 10.01 | 7.51 | 3.75 |
| Worst delay at tt, 0.05 ns and 5 fF (ps) | 147.0 (A0 to Y, rise) | 201.9 (S to Y, rise) | 60.8 (rise) | 63.4 (rise) |
| Worst delay at ss (ps) | 190.7 | 348.5 | 74.4 | 87.7 |
| Energy of that input at tt, rise plus fall (fJ) | 17.76 | 15.25 | 7.69 | 5.56 |
| Largest input at tt (fF) | S 3.89 | S 4.65 | A 2.76 | A 2.30 |
| Signal wiring (fF) | 4.198 | 3.279 | 0.901 | 0.660 |
| Per net (fF) | A0 0.703, A1 1.112, S 1.577, S_N 0.977, Y 1.145 | A0 0.349, A1 0.475, S 0.715, Y 0.324, select inverter 0.964 | A 0.525, Y 0.465 | A 0.319, Y 0.389 |

Delay, energy and input capacitance come from the default tables of lib/ at commit e1201fc and the kit's hd Liberty at the same corner (`python3 benches/study/worst_arc.py`, doc/notes/characterisation.md). Energy is the internal energy of the Liberty, which leaves out the load's C V^2. Our cells are faster at both corners and take more energy per edge, with pfet_01v8 pull-ups where the kit uses pfet_01v8_hvt.

Signal wiring is the capacitance that touches a signal net in the netlist of `signoff extract` (`python3 -m hewfet.wiring`, rows mux2i_signal_wiring and inv_signal_wiring of signoff/hewfet.toml), measured at f7ada3e. Neither row is met, and both stand in signoff/pending. In the mux, S carries a met2 bus and two via stacks to reach its second column, and every gate column crosses the 1.96 um gap.
