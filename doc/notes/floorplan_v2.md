# Floorplan v2 and the port plan

On the first floorplan the n row sat on the VGND rail and the p row on the VPWR rail, with a 3 um channel between them. Every gate became a 4.8 um poly column, and wiring, not sizing, kept the first XOR-XNOR behind the kit's xor2_1 and xnor2_1. Floorplan v2 moves both rows next to the well split and puts every gate contact in the gap between them. hewfet.floorplan owns every height below, and the slices carry no bare y coordinate of their own.

## Vertical plan

| Item | y (um) | Rule that sets it |
|---|---|---|
| VGND rail, met1 | -0.24 to 0.24 | |
| Reserved track | 0.51 | column crossings |
| Slice met1 | 0.74 to 4.36 | 0.07 + 0.16 clear of the reserved tracks |
| n diffusion top | 1.58 | below 2.38 (difftap.9) |
| Low gate pads | 1.785 to 2.475 | 0.185 above an n strap (li.3 corner to corner), cuts 0.285 above the diffusion |
| Well split | 2.72 | |
| High gate pads | 2.64 to 3.33 | 0.165 above a low pad (poly.2 corner to corner at 0.46 um pitch) |
| p diffusion bottom | 3.54 | 0.185 above a high pad, over 2.90 (difftap.8) |
| Reserved tracks | 4.59, 4.93 | column crossings |
| VPWR rail, met1 | 5.20 to 5.68 | |

A gate contact is two stacked cuts on a poly pad 0.27 um wide and 0.69 um tall. Neighbouring gate columns put their pads at alternate heights. The gap is 1.96 um, a little more than the 1.85 um first estimated, because an li1 strap over a diffusion node is 0.06 um from the pads of its two gates and needs 0.185 um in y to keep li.3 at the corners. One npc band covers the gap of every slice.

Port rows are the met1 tracks over each part of the slice: 1.19 and 1.53 um over the n row, 1.87 and 2.21 um over the low pads, 2.89 and 3.23 um over the high pads, and 3.57 to 4.25 um over the p row. An li1 lane in the gap passes a gate column only where that column has no pad, so from one edge li1 reaches the first two gate columns and no more.

## Pins and landings

Every signal pin is an li1 box at the left or right edge, centred on a port row. The router lands on it with an mcon centred on the first vertical met2 track, 0.23 um in from the edge. No slice met1 comes within 0.14 um of a via1 pad (0.32 by 0.26 um) on that landing, and supply straps keep out of the 0.53 um lane along each edge. A pin where a crossing net drops holds a second mcon beside its landing.

| Slice | Pin | Edge | Row (um) |
|---|---|---|---|
| hewfet_xor_xnor_1 | A | left | 2.89 |
| hewfet_xor_xnor_1 | B | left | 2.21 |
| hewfet_xor_xnor_1 | X | right | 2.89 |
| hewfet_xor_xnor_1 | XN | right | 0.85 |
| hewfet_aoi21_1 | A1 | left | 2.89 |
| hewfet_aoi21_1 | A2 | left | 2.21 |
| hewfet_aoi21_1 | B1 | right | 2.21 |
| hewfet_aoi21_1 | Y | right | 3.91 |
| hewfet_cgen_1 | A, B, C | left | 2.89, 2.21, 1.53 |
| hewfet_cgen_1 | X | right | 2.89 |
| hewfet_tspc_dff_1 | D, Q | left, right | 2.89 |
| hewfet_mux2i_1 | S, S_N, A1 | left | 2.89, 0.85, 3.91 |
| hewfet_mux2i_1 | A0, Y | right | 2.89, 1.19 |
| hewfet_inv_1 | A | left | 2.21 |
| hewfet_inv_1 | Y | right | 2.89 |
| hewfet_tspc_dff_1 | CLK | met2 track 9 (x = 4.37 um) | whole height |

The flip-flop's clock is a met2 pin on vertical track 9 (floorplan.CLOCKS), from 0.38 um above the bottom edge to 0.38 um below the top, so that the tiler can join the clock pins of a column into one spine across the rails. A supply node may sit at an edge whose pins all lie in the gap, because its strap runs only from its row to the rail. Within 0.53 um of an edge, supply li1 keeps 0.275 um in y from every pin row of that edge (li.3 and half a pin), so a supply node at an edge takes away the port rows over its own device row.

## Nets of a bit

The port plan in hewfet.floorplan describes the bit as it was planned before the sum-path study: from left to right a tap, the XOR-XNOR that forms P, the XOR-XNOR that forms S, CGEN, the flip-flops for S and CO, and a tap. The study chose the inverter and MUX2I for the sum (doc/notes/sum_path.md), so the column will place the mux right of the first XOR-XNOR, where P and P_N meet S and S_N on bridges at 2.89 and 0.85 um, and the inverter mirrored right of the mux, where C_N meets A0 at 2.89 um. With that order A, B and C still cross the inverter to CGEN while the sum leaves the mux, four nets over one slice (design review SP-2), so the tracks below hold for the plan with two XOR-XNORs only, and the tiler's slice description replaces them.

| Net | Kind | Route |
|---|---|---|
| A | crossing, track 0.51 um | enters at the column's left edge, drops at A of the first XOR-XNOR and at A of CGEN |
| B | crossing, track 4.59 um | drops at B of the first XOR-XNOR and at B of CGEN |
| C | crossing, track 4.93 um | drops at B of the second XOR-XNOR and at C of CGEN |
| P | li1 bridge | X of the first XOR-XNOR to A of the second, both on row 2.89 um |
| S | crossing, track 4.59 um | rises at X of the second XOR-XNOR, crosses CGEN, drops at D of the first flip-flop |
| CO | crossing, track 0.51 um | rises at X of CGEN, crosses the first flip-flop, drops at D of the second |
| CLK | met2 | track 9 of each flip-flop, joined across the rails by the tiler |

A drop is a via1 and met2 on the landing's met2 track, then two mcons onto the pin. Where B ends and S starts on the same track, their pads at the joint between the second XOR-XNOR and CGEN are 0.46 um apart, which leaves 0.14 um between two via1 pads.

## AOI21 on floorplan v2

The gate columns are A2, A1 and B1 from the left, with the n row VGND -A2- n1 -A1- Y -B1- VGND and the p row p1 -A2- VPWR -A1- p1 -B1- Y. A2 and A1 enter at the left on li1 lanes. B1 enters at the right, because A2's pad blocks the third column from the left. Y has a single n strap, and its met1 climbs from there to the high pads, steps right over B1's column and rises to the p strap at the right edge, where its pin sits on row 3.91 um. p1 joins its two p straps on a met1 bar over the p row. Every contact has two or more cuts.

A first drawing on floorplan v2 kept Y at both ends of the n row (Y -A1- n1 -A2- VGND -B1- Y), so that no supply sat at an edge. Y then needed a met1 bar across the n row as well as the climb, and the cell measured 2.607 fF (Y 0.925 fF). Closing the n row with VGND at both ends took Y down to 0.724 fF.

| Figure | First AOI21 | On floorplan v2 | a21oi_1 |
|---|---|---|---|
| Size | 2.30 x 5.44 um | 2.30 x 5.44 um | 1.84 x 2.72 um |
| Signal wiring (fF) | 2.760 | 2.445 | 1.582 |
| A1, A2, B1 (fF) | 0.832, 0.719, 0.817 | 0.676, 0.569, 0.605 | 0.468, 0.352, 0.397 |
| Y, p1, n1 (fF) | 0.682, 0.390, 0.132 | 0.724, 0.550, 0.021 | Y 0.467, pull-up node 0.427 |
| Worst Y rise / fall at tt (ps) | 131.8 / 78.1 | 131.2 / 77.5 | 165.1 / 73.6 |
| Worst Y rise / fall at ss (ps) | 177.3 / 130.5 | 176.3 / 129.6 | 241.9 / 121.9 |
| Input charge per edge at tt, A1, A2, B1 (fC) | 5.39, 5.07, 5.48 | 5.14, 4.80, 5.10 | 4.70, 4.24, 4.64 |
| Single cuts | 3 (poly) | 0 | |

Signal wiring is the output of `python3 -m hewfet.wiring` on the netlist of `signoff extract` (row aoi21_signal_wiring of `signoff run signoff/hewfet.toml`). Delays and charges come from `benches/study/run_cell_figures.py` on the same netlists, with each input driven by inv_1 from a 100 ps ramp and 5 fF on Y; the worst arc is A2 with A1 = 1 and B1 = 0 in every column, and input charge is the larger of the two edges. The inputs lost a fifth of their wiring, but p1 gained on its met1 bar, and the 1.96 um gap keeps every poly column 3.9 um long. The row stays pending at 2.445 fF against 2.0 fF.

## XOR-XNOR on floorplan v2

The cell is three blocks of one diffusion strip each, in 12 sites.

| Block | n row | p row |
|---|---|---|
| Stacks and keepers | VGND -A- n1 -B- xi -xni- VGND, W 0.42 | VPWR -A- n2 -B- xni -xi- VPWR, W 0.65 |
| Pass pair | A -B- xni -A- B, W 0.65 | A -B- xi -A- B, W 1.1 |
| Output inverters | XN -xi- VGND -xni- X, W 0.42 | XN -xi- VPWR -xni- X, W 0.65 |

The stacks come first with a supply at each end, so xi and xni stay off the left edge and A and B enter on li1 lanes to the first two gates. The keeper column carries xni on its n half and xi on its p half. The xi pad stays in the column at the high height, and the xni poly turns right just above the n row to a low pad one pitch over, so both keeper pads keep two cuts. A, B, xi and xni run between the blocks on short met2 buses through doubled via1, and the outer nodes of the pass pair and of the inverters join their n and p straps with li1 columns moved clear of the neighbouring gate pad. XN leaves on a met1 bar in the VGND band under the inverters and reaches its pin on row 0.85 um.

A sizing check of the schematic with estimated wiring (pass nFETs 0.65 um, pass pFETs 1.1 um, one width for each core chain, inv_1 drivers, 5 fF loads) found no point with every L at 0.15 um inside 1.25 on XN fall over X fall. The n core at 0.42 um and the p core at 0.65 um came closest, at 1.285 (tt) and 1.257 (ss). With the keepers at L = 0.2 um the same point gave 1.151 and 1.130, and the lowest delay x energy of the points run, so the keepers are drawn 0.2 um long.

| Figure | First XOR-XNOR | On floorplan v2 | xor2_1 and xnor2_1 |
|---|---|---|---|
| Size | 4.60 x 5.44 um (25.02 um2) | 5.52 x 5.44 um (30.03 um2) | 2 x 3.22 x 2.72 um (17.52 um2) |
| Signal wiring (fF) | 8.697 | 8.008 | 5.225 |
| A, B (fF) | 2.711, 2.915 | 2.441, 2.397 | |
| xi, xni (fF) | 2.485, 2.739 | 2.560, 2.728 | |
| X, XN (fF) | 0.656, 1.457 | 0.434, 0.942 | |
| XN fall over X fall, tt / ss | 1.660 / 1.478 | 1.139 / 1.104 | |
| Worst delays at tt, X rise / fall (ps) | 246.3 / 211.9 | 228.4 / 250.5 | xor2_1 189.6 / 167.9 |
| Worst delays at tt, XN rise / fall (ps) | 262.4 / 351.2 | 285.5 / 285.5 | xnor2_1 172.8 / 126.2 |
| Worst delays at ss, X rise / fall (ps) | 400.4 / 359.8 | 368.5 / 401.7 | xor2_1 288.1 / 260.3 |
| Worst delays at ss, XN rise / fall (ps) | 375.9 / 530.9 | 417.4 / 443.3 | xnor2_1 256.0 / 195.6 |
| Input charge per edge at tt, A / B (fC) | 34.55 / 33.73 | 29.06 / 27.73 | xor2_1 7.97 / 7.90 |
| Input charge per edge at ss, A / B (fC) | 30.67 / 30.93 | 25.78 / 25.50 | xor2_1 6.93 / 6.92 |
| Single cuts | 28 (7 poly, 21 li1 to met1) | 6, the licons of the 0.42 um n straps | |

The first cell's figures were taken at commit 5d1e514. Built with the fet PCell that now draws three cuts in its 1.0 um strips, the same layout measures 8.858 fF. Delays and charges come from benches/study/run_cell_figures.py, and the XN-over-X figures from row xor_xn_fall_ratio of `signoff run signoff/hewfet.toml`; the two agree within 0.3 ps on the same arcs. Input charge is the larger edge.

The worst delay fell from 351 to 286 ps at tt and from 531 to 443 ps at ss, while X fall rose by 39 ps at tt, partly from the longer keepers. Signal wiring fell by a tenth and is still 1.53 times the kit pair. A one-off extraction of copies of the layout with layers removed (its script is not kept in the repository) shows where it sits: gate poly alone gives 2.45 fF, with the device straps 3.44 fF, with li1 routing 4.85 fF, with met1 6.55 fF and with met2 the full 8.00 fF (before the keepers grew to 0.2 um). The seven gate columns across the 1.96 um gap and their straps take 3.4 fF of the 5.2 fF budget, which leaves 1.8 fF for four nets that each span 3 to 4.5 um. Narrower buses and bars, or blocks set further apart, gained 0.02 to 0.07 fF each. We do not expect 5.2 fF from this device order and this gap, and the row stays pending with its measured value.
