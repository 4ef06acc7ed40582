# CGEN carry generator

hewfet_cgen_1 forms the carry of a bit of the carry-save column, X = majority(A, B, C). It is the CGEN of the thesis "A High Performance Modulo 2^n+1 Squarer Design Based on Carbon Nanotube Technology" (Appendix A): a mirror majority gate that drives an internal node mb = not X, followed by an inverter. The mirror has the same series-parallel network in both halves, so each half is two devices deep on every path.

| Device | Half | Gate | Between | W (um) |
|---|---|---|---|---|
| MN1, MN2 | pull-down | B, A | VGND and n3, in parallel | 0.42 |
| MN3 | pull-down | C | n3 and mb | 0.42 |
| MN4, MN5 | pull-down | A, B | mb, n6 and VGND, in series | 0.42 |
| MP1 to MP5 | pull-up | as MN1 to MN5 | VPWR, p3, p6 and mb | 0.65 |
| MN6, MP6 | inverter | mb | X | 0.42, 0.65 |

Every L is 0.15 um. The kit's maj3_1 uses 0.42 um devices in its majority network (pfet_01v8_hvt in the pull-up) and a 0.65 / 1.0 um output inverter.

## Layout

The cell is 8 sites wide (3.68 by 5.44 um, 20.02 um2, against 10.01 um2 for maj3_1 at half our height). Each row is one diffusion chain, left to right n3, B, VGND, A, n3, C, mb, A, n6, B, VGND, mb, X, so the gate columns read B A C A B and the inverter. This order is the Euler path of the mirror that ends on VGND, which the inverter then shares, and it puts mb two columns from the inverter gate.

- n3 (p3) is both ends of the mirror's path and appears twice in each chain. The two straps are joined on met1 over the row. The 0.42 um n straps are too short for an mcon pair, so li1 carries the lower mcon below the row.
- Only the first column of A and of B has a gate contact. The second A column joins the first on a poly bar under the n row, passing under the end of the C column, and the second B column joins the first on a poly bar over the p row.
- A and B enter at the left edge on li1 lanes at 2.89 and 2.21 um, straight to the pads of the first two columns, which sit at the high and low pad heights. Two lanes at most can pass the gap this way, because every pad fills its height band. C therefore enters on li1 at 1.53 um, beside the n row, and reaches its pad in the third column on met1. The chains start 0.50 um from the left edge to keep C's pin column, and its router landing, clear of the n3 strap and its met1.
- mb leaves its straps on an li1 column moved right past C's pad, over the bare second A column, and runs through the gap to the inverter's pad. X joins its n and p straps on an li1 column at the right edge, where its pin lies.

Every p strap holds two licons, and every gate contact, mcon and via1 joint has two cuts. The six contacted 0.42 um n straps hold one licon each, which reports/contacts.md lists with the reason.

## Sizing

The first layout (commit e96a81b) had 0.65 um n and 1.0 um p devices throughout, with two licons on every strap. It was 2.2 times faster than maj3_1 at tt, but each of A and B drew 10.3 fC per edge from its driver against 5.4 fC for maj3_1, and the energy per output edge was 5 to 10% above maj3_1's. With 0.42 um n and 0.65 um p devices the delay is still about half of maj3_1's, the energy is below it on both edges, and A and B draw 7.5 fC. We kept the smaller devices and the single licons on the n straps that come with them.

## Figures

Both cells after `signoff extract` (maj3_1 as the kit draws it), each input driven by the kit's inv_1 from a 100 ps ramp, 5 fF on X. Delays are from 50% of the input to 50% of X, the worst over every single-input change that switches X. Energy per output transition is the energy from the cell's own VPWR source plus the energy delivered into its three input pins, over 1.9 ns from the edge, as a mean over the edges where X rises or falls. A rising edge includes the 16.2 fJ (tt) or 12.8 fJ (ss) that charges the load.

| Corner | Cell | Rise (ps) | Fall (ps) | Energy, X rise (fJ) | Energy, X fall (fJ) | Charge into A / B / C (fC) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | hewfet_cgen_1 | 163.5 | 198.6 | 27.79 | 11.49 | 7.58 / 7.53 / 4.58 |
| tt_025C_1v80 | maj3_1 | 178.0 | 387.4 | 30.79 | 14.56 | 5.38 / 5.45 / 6.39 |
| ss_100C_1v60 | hewfet_cgen_1 | 267.5 | 300.4 | 22.18 | 9.36 | 6.62 / 6.60 / 4.02 |
| ss_100C_1v60 | maj3_1 | 297.1 | 672.0 | 24.46 | 11.69 | 4.63 / 4.69 / 5.52 |

The worst CGEN edges are A rising with B = 1 and C = 0, and B falling with A = 0 and C = 1. The worst maj3_1 edges are both on C, whose pull-up in maj3_1 is two 0.42 um pfet_01v8_hvt in series. Input charges are the rising-edge figures.

The signal wiring of CGEN is 4.636 fF against 3.307 fF for maj3_1 (`python3 -m hewfet.wiring`, the row cgen_signal_wiring of signoff/hewfet.toml). The row is not met and stands in signoff/pending.

## Runs

The figures above come from commit 6589fb9:

    make block
    signoff extract signoff/hewfet.toml hewfet_cgen_1 sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__inv_1
    .venv/bin/python benches/study/run_cell_figures.py hewfet_cgen_1 sky130_fd_sc_hd__maj3_1 --jobs 4

The runner writes one deck per cell and corner under build/study/cell_figures/. The first sizing's figures come from the same commands at e96a81b.

Two cross-checks back the method. At 6589fb9 the runner's worst delays of hewfet_xor_xnor_1 at tt (X 228.4 / 250.5 ps, XN 285.5 / 285.5 ps, rise / fall) agree within 0.3 ps with those of signoff's own run of benches/xor_fall.sp on the same netlist (`signoff sim signoff/hewfet.toml xor_fall --corner tt_025C_1v80`: 228.2 / 250.5 and 285.6 / 285.3 ps). The energy is checked by a unit test in tests/test_cell_figures.py, which runs inv_1 into 50 fF at tt: the supply energy of a rising output must lie between 1.00 and 1.15 C V^2 and that of a falling output within 5% of C V^2 of zero. At e96a81b it measured 167.3 fJ and -1.3 fJ against 162.0 fJ.
