# TSPC flip-flop

hewfet_tspc_dff_1 registers the sum and carry of a bit of the carry-save column, Q = D at the rising edge of CLK. It is a true single-phase clock flip-flop of three stages and an output inverter, with weak keepers on the nodes that float while the clock is stopped.

| Stage | Devices | While CLK is low | While CLK is high |
|---|---|---|---|
| 1 | MP1, MP2 (W 1.0 um), MN1 | x = not D | x can only fall |
| 2 | MP3, MN2, MN3 | y precharged high | y = not x, evaluated once |
| 3 | MP4, MN4, MN5 | qb holds | qb = not y |
| Output | MP5, MN6 | Q = not qb | Q = not qb |

| Keeper | Devices | Holds | Gate, foot |
|---|---|---|---|
| x | MN7 (L 1.0 um), MN8 | x low after a 1 was stored and D fell | y, a clocked foot of its own |
| y | MN9 (L 0.5 um) | y low after a 0 was stored and D rose | qb, foot b of MN3 |
| qb | MP6 and MN10 (L 0.35 um) | qb in both states | Q, MN10's foot c of MN5 |

Every other device is 0.42 um (n) or 0.65 um (p) wide with L = 0.15 um. MN7 has a foot of its own because a foot shared with MN3 would join x to y through MN2 while CLK is low. MN10 shares c with MN5, so it is cut off while y is low and never fights MP4 when qb must rise.

## Layout

The cell is 18 sites wide (8.28 by 5.44 um, 45.04 um2, against 20.02 um2 for dfxtp_1 at half our height). The n row is two diffusion chains, VGND D x y f CLK VGND CLK b x y qb b and c CLK qb Q c y VGND qb Q. The p row has MP1 and MP2 over the first chain's D and first CLK columns and the other four p devices over the second chain, so D, one CLK, Q, y and qb are shared gate columns and the rest are n-only columns whose poly ends at their pad.

- Every pad of the first chain is at the high height. The low zone of the gap then carries x on li1, from its n strap to a riser between the second CLK column and the x column, which climbs to the p strap of MP2, and y on one met1 line from the x keeper's pad to the y pad of the output stage.
- qb runs on li1: up from its n strap, along the low zone to a riser from its p strap, and on to the output inverter in the high zone. The y keeper's pad comes down to the same lane.
- b and c each join their two n straps under the n row on li1.
- The three CLK pads drop through doubled mcons and via1 to a met2 bus in the high zone. The CLK pin is a met2 column on track 9 (x = 4.37 um) from 0.38 um above the bottom edge to 0.38 um below the top. The cell draws no met3.
- D enters at the left on row 2.89 um, with a lane long enough for the second mcon of a drop. Q leaves at the right on row 2.89 um from an li1 column moved past the inverter's pad.

The eleven contacted 0.42 um n straps hold one licon each, and reports/contacts.md lists them. Every gate contact, mcon and via1 joint has two cuts.

## Retention

Retention is measured at ff_100C_1v95, where an off pfet_01v8 leaks most, by `python3 -m hewfet.retention` (row tspc_retention of `signoff run signoff/hewfet.toml`). Eight copies of the extracted cell run in one transient, one for each stored value, clock level and D held or changed 300 ps after the capturing edge, with 2 fF on Q. A case is lost when Q leaves 10% of its rail.

| Netlist | Shortest time held | Cases lost |
|---|---|---|
| hewfet_tspc_dff_1, extracted | 5 us, the whole window | none |
| the schematic without MN7 to MN10 and MP6 | 11.6 ns | stored 1, clock high, D changed (11.6 ns); stored 1, clock low (91.3 ns, D held or changed); stored 0, clock high, D changed (127 ns) |

The keepers hold a static level, so the limit of 1 us is met with the window to spare. The keeperless figures come from tests/test_retention.py, which builds that netlist from the CDL.

## Timing

`python3 -m hewfet.flop_timing NETLIST CELL --corner C` on the netlists of `signoff extract`, at commit 0fc1c4c, with straight ramps of 100 ps (20% to 80%) on CLK and D and 5 fF on Q. Delays run from 50% of CLK to 50% of Q. Setup and hold come from 12 bisection steps (0.37 ps). A pass must reach the captured value within 10% of its rail no later than 1.1 times the clock-to-Q of a relaxed run, and hold it until just before the next rising edge with D left at its changed value. rise and fall name the value that D carries into the edge. Hold is the time from CLK to the return of D, so a negative hold lets D change before the edge.

| Corner | Cell | CLK to Q rise (ps) | CLK to Q fall (ps) | Setup, D = 1 (ps) | Setup, D = 0 (ps) | Hold, D = 1 (ps) | Hold, D = 0 (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hewfet_tspc_dff_1 | 259.5 | 349.6 | 176.8 | 302.7 | | |
| tt_025C_1v80 | dfxtp_1 | 341.3 | 342.8 | 69.5 | 122.6 | | |
| ss_100C_1v60 | hewfet_tspc_dff_1 | 448.4 | 567.4 | 303.5 | 407.5 | -210.5 | 240.4 |
| ss_100C_1v60 | dfxtp_1 | 544.7 | 558.7 | 136.5 | 213.4 | -61.8 | -75.3 |
| ff_100C_1v95 | hewfet_tspc_dff_1 | | | | | -137.2 | 105.6 |
| ff_100C_1v95 | dfxtp_1 | | | | | -36.1 | -24.8 |

With `--slew-ps 53.13 --load-ff 3.43` the same command gives dfxtp_1 a clock-to-Q of 312.0 / 319.0 ps at tt, against 307 / 297 ps in the kit's Liberty. tests/test_flop_timing.py checks the setup and hold bisections against scans in 10 ps steps on the kit's dfxtp_1.

Our flip-flop is faster than dfxtp_1 to a rising Q and about as fast to a falling Q, but it needs 2.5 times the setup for D = 0 at tt, and a positive hold of 240 ps for D = 0 at ss. Both come from stage 2. To store a 0, y must fall through MN2 and MN3 after the edge while the x keeper, still gated by the precharged y, pulls x down, and MN1 pulls x down as soon as D rises again. A transient at tt put 97 ps from CLK to y, 148 ps from y to qb and 104 ps from qb to Q. Probes on copies of the extracted netlist with device widths edited (0.65 um n devices in either chain, 1.0 um p devices in the second chain, a one-off run whose script is not kept) moved the falling clock-to-Q by at most 38 ps and did not lower the setup for D = 0. The same kind of probe with the x keeper 1.5 and 2.0 um long gave 363 and 471 ps of setup for D = 0, so a weaker keeper is no cure either. The flip-flop's setup and hold stay open in signoff/pending, and the sum-path study will take them into the registered bit's period.

## Wiring

From `python3 -m hewfet.wiring` on the netlist of `signoff extract` (row tspc_signal_wiring):

| Figure | hewfet_tspc_dff_1 | dfxtp_1 |
|---|---|---|
| Signal wiring (fF) | 8.183 | 8.294 |
| CLK (fF) | 2.401 | 0.493 |
| D, Q (fF) | 0.484, 1.401 | 0.627, 0.374 |
| Largest internal net (fF) | y 2.659 | 2.950 |
