# Routed block

The routed block flow/csa4_gp shows that the slices can be placed, filled and routed by OpenROAD in a real block, and `signoff run` judges its DRC and LVS (check `routed`). It is built by `make block` and by `make test` before sign-off.

## Netlist

csa4_gp.v holds four registered bits of a carry-save stage with a generate and propagate level behind the registers, built from the slices that exist.

| Instance | Slice | Function |
|---|---|---|
| xor_p | hewfet_xor_xnor_1 | p = A xor B |
| xor_s | hewfet_xor_xnor_1 | sum s = p xor C, and sn = not s |
| cgen | hewfet_cgen_1 | carry co = majority(A, B, C) |
| dff_s, dff_c | hewfet_tspc_dff_1 | registered sum sr and carry cr, on CLK |
| xor_h | hewfet_xor_xnor_1 | H = sr xor the registered carry of the bit below (CIN in bit 0) |
| gen | hewfet_aoi21_1 | G_N = not ((sr and that carry) or KILL) |

The registered carry of bit 3 leaves as CO3. Every row cell of the library must appear in the netlist.

## Flow

place_route.tcl reads the kit's technology LEF and our LEFs, and runs the OpenROAD commands in order:

- `initialize_floorplan` on unithddbl, eight rows of 90 sites (core 41.4 by 43.52 um in a 52.44 by 54.40 um die), `make_tracks` and `place_pins` on met2 and met3
- `tapcell` with hewfet_tap_1 as tap and end cap, 14 um apart
- `pdngen` with met1 rails on the slices' own rails and 1.6 um met4 straps at a 13.8 um pitch
- `global_placement`, `detailed_placement` and `filler_placement` with the three fill slices
- `global_route` and `detailed_route` on met1 to met4 (`-or_seed 1`, two threads)

stream.py then reads the DEF with KLayout and takes every slice from our GDS by its FOREIGN name, so that no LEF abstract reaches the block's GDS. A slice with no GDS stops the stream.

## Results

From `make block` at commit d849108, with `signoff run signoff/hewfet.toml --only routed`:

| Figure | Value |
|---|---|
| Rows | 8, alternating R0 and MX |
| Logic slices | 12 hewfet_xor_xnor_1, 4 hewfet_cgen_1, 4 hewfet_aoi21_1, 8 hewfet_tspc_dff_1 |
| Taps and end caps | 26 hewfet_tap_1 |
| Fill | 10 hewfet_fill_1, 15 hewfet_fill_2, 72 hewfet_fill_4 |
| Utilisation | 47.2% logic, 54.5% with taps (980.9 of 1801.7 um2) |
| TritonRoute violations | 7 after the first iteration, 0 after the fourth |
| `routed` | pass: 151 instances |

The eight flip-flops brought the clock into the block. Each CLK pin is a met2 column on track 9 of its cell, and the router reached every one of them. The core grew from six rows of 80 sites to eight rows of 90 to hold the flip-flops at about the same density.

Before the flip-flops, from `make block` at commit 6589fb9:

| Figure | Value |
|---|---|
| Rows | 6, alternating R0 and MX |
| Logic slices | 12 hewfet_xor_xnor_1, 4 hewfet_cgen_1, 4 hewfet_aoi21_1 |
| Taps and end caps | 20 hewfet_tap_1 |
| Fill | 8 hewfet_fill_1, 10 hewfet_fill_2, 54 hewfet_fill_4 |
| Utilisation | 40.8% logic, 49.2% with taps (590.6 of 1201.2 um2) |
| TritonRoute violations | 7 after the first iteration, 0 after the second |
| `routed` | pass: 240 devices match, no DRC violation in KLayout or Magic |

Until CGEN was drawn, three AOI21s per bit stood in for it, and the block held 16 AOI21s. With that netlist (commit cfd5632) we also ran the same script once with the core narrowed from 80 to 60 sites, and once to 52 sites (62% and 72% logic utilisation, 85% with taps at 52). Both routed to 0 violations and passed `routed`. That was a single run each, and the committed flow keeps 80 sites.

The fill slices and the LEF pins that carry their own met1 are what the trial of the first cells lacked. With them the router needs no change of the technology LEF and no pin-access setting.
