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
| hewfet_xor_xnor_1 | A | left | 2.21 |
| hewfet_xor_xnor_1 | B | left | 2.89 |
| hewfet_xor_xnor_1 | X | right | 2.21 |
| hewfet_xor_xnor_1 | XN | right | 0.85 |
| hewfet_aoi21_1 | A1 | left | 2.21 |
| hewfet_aoi21_1 | A2 | left | 2.89 |
| hewfet_aoi21_1 | B1 | right | 2.21 |
| hewfet_aoi21_1 | Y | right | 1.19 |
| hewfet_cgen_1 | A, B, C | left | 2.21, 2.89, 1.53 |
| hewfet_cgen_1 | X | right | 2.21 |
| hewfet_tspc_dff_1 | D, Q | left, right | 2.21 |

The XOR-XNOR rows are the plan for its redraw. The first XOR-XNOR does not follow them yet, and tests/test_port_plan.py lists it as a miss.

## Nets of a bit

A bit is, from left to right, a tap, the XOR-XNOR that forms P, the XOR-XNOR that forms S, CGEN, the flip-flops for S and CO, and a tap.

| Net | Kind | Route |
|---|---|---|
| A | crossing, track 0.51 um | enters at the column's left edge, drops at A of the first XOR-XNOR and at A of CGEN |
| B | crossing, track 4.59 um | drops at B of the first XOR-XNOR and at B of CGEN |
| C | crossing, track 4.93 um | drops at B of the second XOR-XNOR and at C of CGEN |
| P | li1 bridge | X of the first XOR-XNOR to A of the second, both on row 2.21 um |
| S | crossing, track 4.59 um | rises at X of the second XOR-XNOR, crosses CGEN, drops at D of the first flip-flop |
| CO | crossing, track 0.51 um | rises at X of CGEN, crosses the first flip-flop, drops at D of the second |
| CLK | met2 | a fixed vertical track in each flip-flop |

A drop is a via1 and met2 on the landing's met2 track, then two mcons onto the pin. Where B ends and S starts on the same track, their pads at the joint between the second XOR-XNOR and CGEN are 0.46 um apart, which leaves 0.14 um between two via1 pads.

## AOI21 on floorplan v2

The gate columns are A1, A2 and B1 from the left, with the n row Y -A1- n1 -A2- VGND -B1- Y and the p row p1 -A1- VPWR -A2- p1 -B1- Y, so both edges are signal nodes. A1 and A2 enter at the left on li1 lanes. B1 enters at the right, because A1's pad blocks the third column from the left. The two n straps of Y join on met1 over the n row, and the right column carries Y up to the p strap. Every contact has two or more cuts.

| Figure | First AOI21 | On floorplan v2 | a21oi_1 |
|---|---|---|---|
| Size | 2.30 x 5.44 um | 2.30 x 5.44 um | 1.84 x 2.72 um |
| Signal wiring (fF) | 2.760 | 2.607 | 1.582 |
| A1, A2, B1 (fF) | 0.832, 0.719, 0.817 | 0.571, 0.673, 0.613 | 0.468, 0.352, 0.397 |
| Y, p1, n1 (fF) | 0.682, 0.390, 0.132 | 0.925, 0.550, 0.025 | Y 0.467, pull-up node 0.427 |
| Worst Y rise / fall at tt (ps) | 131.8 / 78.1 | 137.1 / 80.5 | 165.1 / 73.6 |
| Worst Y rise / fall at ss (ps) | 177.3 / 130.5 | 185.0 / 134.9 | 241.9 / 121.9 |
| Input charge per edge at tt, A1, A2, B1 (fC) | 5.39, 5.07, 5.48 | 4.94, 5.02, 5.16 | 4.70, 4.24, 4.64 |
| Single cuts | 3 | 0 | |

Signal wiring is the output of `python3 -m hewfet.wiring` on the netlist of `signoff extract` (row aoi21_signal_wiring of `signoff run signoff/hewfet.toml`). Delays and charges come from `benches/study/run_cell_figures.py` on the same netlists, with each input driven by inv_1 from a 100 ps ramp and 5 fF on Y; the worst arc is A2 with A1 = 1 and B1 = 0 in every column, and input charge is the larger of the two edges. The inputs lost a third of their wiring. Y and p1 gained it back on their met1 joins, and the 1.96 um gap keeps every poly column 3.9 um long. The row stays pending at 2.607 fF against 2.0 fF.

## The XOR-XNOR redraw

The XOR-XNOR is not redrawn yet. Drawing it on the new rows showed these constraints, which any arrangement must meet.

- Its inputs enter at the left edge, so the first two gate columns must be its B and A gates, and the outer n and p nodes at the left must be different nets, or the join of the two would block the second pin's landing.
- xi lives on the n side of the stacks and the p side of the pass pair, and xni the reverse, so the two cross between the blocks. With met1 verticals only on every other node column, a crossing needs li1 under met1 in the gap, where the pads leave almost no room, or a short met2 bus.
- X must share its row with A for the P bridge. Its n and p straps can join on li1 just beside the last gate's pad, which keeps the gap at the right edge free for X's own pin.
- A sizing check of the schematic with estimated wiring (pass nFETs 0.65 um, pass pFETs 1.1 um, one width for each core chain, inv_1 drivers, 5 fF loads) found no point with every L at 0.15 um inside the 1.25 limit on XN fall over X fall. n core 0.42 um and p core 0.65 um gave 1.285 at tt and 1.257 at ss. With keeper L of 0.2 um the same point gave 1.151 and 1.130, and the lowest delay x energy of the points run.

A stacks-and-keepers block at the left (n: xi -B- n1 -A- VGND -xni- xi, p: xni -B- n2 -A- VPWR -xi- xni), the pass pair in the middle and the output inverters at the right fits in 11 sites and meets the first and third points. The crossing of xi and xni is the open part.
