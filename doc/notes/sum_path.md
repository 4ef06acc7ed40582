# Sum path of the registered bit

The registered 3:2 bit of the column forms P = A xor B in an XOR-XNOR and the carry in CGEN. Its sum S = P xor C can come from a second XOR-XNOR (P on A, C on B) or, as in the thesis "A High Performance Modulo 2^n+1 Squarer Design Based on Carbon Nanotube Technology" (Section 3.2.1), from an inverter that gives C_N and a MUX2I selected by P and P_N, which chooses C or C_N. We built one registered bit each way from extracted slices, and the kit's registered full-adder bit beside them, and measured all three the same way. The column takes the mux path.

## Bench

benches/study/sum_path.py writes one ngspice deck for each variant and corner, from the netlists that `signoff extract` writes.

| Variant | Logic | Flip-flops |
|---|---|---|
| xor | hewfet_xor_xnor_1 for P, a second hewfet_xor_xnor_1 for S, hewfet_cgen_1 | hewfet_tspc_dff_1 on A, B, C, S and CO |
| mux | hewfet_xor_xnor_1 for P and P_N, hewfet_inv_1 for C_N, hewfet_mux2i_1 for S, hewfet_cgen_1 | hewfet_tspc_dff_1 on A, B, C, S and CO |
| kit | sky130_fd_sc_hd__fa_1 | sky130_fd_sc_hd__dfxtp_1 on A, B, C, S and CO |

- Ideal sources drive the D inputs of the three input flip-flops, and their Q drives the logic, so the logic sees the load and edges of a real previous stage. One clock, a straight ramp with 50 ps from 20% to 80% and 50% duty, clocks all five flip-flops.
- The eight states of (A, B, C) are applied in de Bruijn order, 65 vectors that hold every ordered pair of states once. The D inputs change 0.35 of a period after each rising edge, while CLK is high and at least 379 ps after the edge at the periods found, beyond the flip-flop's hold at ss.
- S and CO of the output flip-flops are sampled at the start of each clock ramp and are right only within 10% of their rail. The value before edge k belongs to vector k - 3.
- The shortest period comes from a bisection of 8 steps over 300 to 2000 ps at tt and 500 to 3500 ps at ss. Both ends are run first, and the study stops unless the long end passes and the short end fails. The step is then 6.6 ps at tt and 11.7 ps at ss.
- Delays, energy and the load on C are read at the long end of the bracket (2 ns at tt, 3.5 ns at ss), the same period for all three variants. A delay runs from 50% of the input flip-flop's Q to 50% of the sum, the worst over the 64 vector changes. Energy per vector is the supply charge times VDD over 64 periods of each stage, divided by 64. It counts the logic, the output flip-flops and their share of the clock, and the charge that the logic draws from the input flip-flops' Q (the "bit" column). The "total" adds the input flip-flops and the data sources. The load on C is the charge drawn from the C flip-flop's Q through a 0 V source, over VDD, as a mean over the cycles where C rises.
- The area of our bit is the LEF width of each slice times 5.44 um, with a tap at each end, the logic and the two output flip-flops. The kit's bit is fa_1 and two dfxtp_1 with no tap (60.06 um2). The input flip-flops belong to the stage before.

Time steps are at most 20 ps. Against 5 ps on the xor variant at tt and 2 ns, this moved the delays by under 1 ps and the energy by 0.13%, at a third of the time.

## Results

| Corner | Variant | Period (ps) | Over the kit's | A / B / C to sum (ps) | CLK to sum / carry (ps) | Energy per vector, bit / total (fJ) | Load on C (fF) | Area of a bit (um2) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | xor | 1083.6 | 1.124 | 596.5 / 590.5 / 305.9 | 896.5 / 575.4 | 210.9 / 379.5 | 16.00 | 180.17 |
| tt_025C_1v80 | mux | 904.3 | 0.938 | 464.3 / 465.3 / 159.2 | 762.7 / 575.4 | 189.0 / 357.8 | 7.86 | 177.67 |
| tt_025C_1v80 | kit | 964.1 | 1 | 579.8 / 562.2 / 561.1 | 911.7 / 758.6 | 175.0 / 385.3 | 4.85 | 60.06 |
| ss_100C_1v60 | xor | 1753.9 | 1.042 | 1004.5 / 992.6 / 548.3 | 1504.2 / 919.3 | 171.3 / 309.1 | 16.82 | 180.17 |
| ss_100C_1v60 | mux | 1437.5 | 0.854 | 720.1 / 717.5 / 239.3 | 1219.6 / 919.1 | 153.3 / 291.3 | 7.77 | 177.67 |
| ss_100C_1v60 | kit | 1683.6 | 1 | 1019.2 / 998.7 / 1015.9 | 1565.1 / 1293.8 | 137.1 / 302.1 | 4.76 | 60.06 |

- In every run the sum sets the period: at the longest failing period S was wrong and CO right.
- The mux path is 179 ps shorter than the xor path at tt and 316 ps at ss. A and B reach the sum about 130 ps sooner at tt, because P drives gates only, and C reaches it in 159 ps against 306 ps.
- The second XOR-XNOR loads C with 16.0 fF through its pass devices, against 7.9 fF for the inverter, MUX2I and CGEN together. When P switches, its pass devices pull the C flip-flop's Q to about 1.46 V at tt, and at 1083.6 ps that Q was off its rail at one sample while S and CO were still right (design review SP-3). The mux variant showed no such sample.
- With the mux path the bit is 6% faster than the kit's at tt and 15% faster at ss. With the second XOR-XNOR it is 12% and 4% slower.
- Our bit uses less energy per vector in total than the kit's, because our input flip-flops draw less, but the bit's own part is 8% (tt) to 12% (ss) above the kit's. Its slices use pfet_01v8 where the kit uses pfet_01v8_hvt, and the two output flip-flops draw 39.1 fJ a vector from the clock against 14.6 fJ for two dfxtp_1 (tt).
- Our bit is about three times the kit's area. The slices are 5.44 um tall against the kit's 2.72 um, and the two taps alone add 10.0 um2.

The schematic estimate in the plan (644 and 812 ps at tt, 1222 and 1518 ps at ss), made with the extracted XOR-XNOR and CGEN, a TSPC flip-flop and a schematic mux and inverter, put the mux path 168 ps ahead at tt. With every slice extracted both variants are slower, and the mux path is 179 ps ahead.

## Choice

The column's sum stage is the inverter and MUX2I. It is the only one of the two that beats the kit's registered bit at both corners, it halves the load on C, and it keeps C on its rail. The inverter must sit beside the mux, mirrored, so that C_N meets A0 on a bridge at 2.89 um. The tracks that the column then needs are design review SP-2, which the tiler settles.

## Checks

Each kind of figure was compared once with an estimate from our own Liberty (lib/ of e1201fc), on the xor variant, by `--check`. A figure passes between 0.67 and 1.5 of its estimate, so a factor of 2 fails.

| Figure | tt: measured / estimate | ss: measured / estimate |
|---|---|---|
| Period: clock-to-Q, B to P, P to S and the setup | 1083.6 / 1268.5 ps (0.85) | 1753.9 / 1957.7 ps (0.90) |
| Delay C to sum: XOR-XNOR B to X at its load | 305.9 / 284.4 ps (1.08) | 548.3 / 431.0 ps (1.27) |
| Load on C: pin capacitance of XOR-XNOR B and CGEN C | 16.00 / 17.28 fF (0.93) | 16.82 / 17.41 fF (0.97) |
| Energy per vector: Liberty internal energies, C V^2 of the switched loads and leakage | 379.5 / 401.2 fJ (0.95) | 309.1 / 323.8 fJ (0.95) |

The area is checked by a unit test against the widths of the slices times 5.44 um (180.17 um2 for the xor variant), and the kit's against fa_1 and two dfxtp_1 from the kit's LEF (60.06 um2). tests/test_sum_path.py also covers the reader: the slower path and the shorter period in both orders, a bracket whose short end passes or whose long end fails, a sample 11% off its rail, the latency of the model, the de Bruijn order, and missing or garbled ngspice output.

## Runs

The figures above come from commit e1201fc, with the committed LEF views and the netlists of `signoff extract`:

    make views
    signoff extract signoff/hewfet.toml hewfet_xor_xnor_1 hewfet_cgen_1 hewfet_mux2i_1 hewfet_inv_1 hewfet_tspc_dff_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__dfxtp_1
    taskset -c 0,1 .venv/bin/python benches/study/sum_path.py --all --jobs 2
    .venv/bin/python benches/study/sum_path.py --check --corner tt_025C_1v80 --corner ss_100C_1v60

The runs write build/study/sum_path/VARIANT/CORNER/ with the deck, figures.json, report.txt and the bisection steps, and build/study/sum_path/summary.txt. Each variant and corner is one ngspice process of 10 transients. On 2 cores the six runs took 561.8 s (957.6 s of CPU), from 115 s for the mux at tt to 236 s for the kit at ss. The study is not part of CI; its reader's tests are.
