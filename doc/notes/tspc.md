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

## Characterisation

`hewfet.flop_tables` gives `hewfet.characterise` the flip-flop's part of the Liberty record at tt_025C_1v80 and ss_100C_1v60, from the netlist of `signoff extract`. Its five jobs are single-threaded ngspice processes. Each loads the models once and holds at most 16 copies of the cell, every copy with its own CLK, D and VPWR sources and its own load, and the sources are altered between transients, because the time to load a deck grows faster than its number of copies (we saw 15 s for 40 copies and 54 s for 80). Inputs are straight ramps of slew / 0.6 from 0% to 100%, delays run from 50% to 50% and slews from 20% to 80%. Every copy starts with Q at the old value (by `.ic`) and then takes that value again at a priming edge.

| Table | index_1 | index_2 |
|---|---|---|
| Q: delay, slew and internal energy | CLK slew, the hd points 0.01 to 0.282311 ns | load, the hd points 0.0005 to 0.162058 pF |
| Setup and hold | CLK slew 0.01, 0.0531329, 0.282311 ns | D slew 0.01, 0.5, 1.5 ns |
| Min pulse width | CLK slew as for setup | |
| CLK input power, for D low and D high | CLK slew as for Q | |
| D input power (CLK low) | D slew, the seven hd points | |

### Slowest CLK edge

A TSPC stage sees both its precharge and its evaluate device on during a slow clock edge, so the CLK slew axis stops at the slowest hd point that works at both corners. A slew works when Q captures both values with D moved 1 ns plus the ramp before the edge, keeps them to the next rising edge, and arrives within twice the clock-to-Q of the 0.01 ns slew, at 0.5 fF and at 162 fF. We ran

    python3 -m hewfet.flop_tables build/extracted/hewfet_tspc_dff_1.spice hewfet_tspc_dff_1 --corner C --out FOLDER --study
    python3 -m hewfet.flop_tables ... --study 0.01 0.32 0.36 0.40 0.44 0.48 0.52 0.56

at both corners, with a max step of 10 ps. Clock-to-Q is in ps, rise and fall naming the value captured.

| CLK slew (ns) | tt rise 0.5 fF | tt fall 0.5 fF | tt rise 162 fF | tt fall 162 fF | ss rise 0.5 fF | ss fall 0.5 fF | ss rise 162 fF | ss fall 162 fF |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 167.9 | 256.7 | 1675.4 | 1108.5 | 319.6 | 427.5 | 2524.8 | 1838.3 |
| 0.0230506 | 173.0 | 266.2 | 1681.3 | 1118.1 | 325.5 | 441.1 | 2532.1 | 1852.2 |
| 0.0531329 | 186.1 | 286.1 | 1697.1 | 1138.5 | 340.1 | 470.9 | 2551.7 | 1882.9 |
| 0.122474 | 220.8 | 332.9 | 1742.6 | 1186.5 | 379.5 | 544.0 | 2612.5 | 1958.2 |
| 0.282311 | 315.2 | 451.6 | 1882.0 | 1310.9 | 496.4 | 739.5 | 2834.6 | 2162.2 |
| 0.650743 | fails | fails | fails | fails | fails | 2844.8 | fails | fails |
| 1.5 | fails | fails | fails | fails | fails | fails | fails | fails |

At 0.650743 ns neither corner stores a 1. The scan between the two points shows that tt limits the axis.

| Limit | tt | ss |
|---|---|---|
| Clock-to-Q at 0.5 fF first above twice that at 0.01 ns | 0.32 ns (rise, 2.03 times) | 0.36 ns (fall, 2.03 times) |
| A 1 lost at 162 fF | from 0.44 ns | from 0.44 ns |
| A 1 lost at 0.5 fF | from 0.48 ns | from 0.52 ns |

CLK therefore has a max_transition of 0.282311 ns, the same at both corners. D works at 1.5 ns, the end of its axis, so D keeps the kit's max_transition of 1.5 ns.

### Measurements

- Setup, hold and pulse width use the pass rule of the Timing section (capture, hold Q within 10% of its rail to the next rising edge, arrive within 1.1 times the clock-to-Q at the long end of the bracket) with 5 fF on Q. Setup and hold take 12 bisection steps, the pulse widths 9 steps over 20 ps to 1.5 ns (2.9 ps). The brackets grow with the ramps. In a hold run D arrives 1 ns plus half the CLK ramp plus the whole D ramp before the edge, so the new value is complete at the long end. At the short end D is back after a 0.1 ns pulse.
- The pulse width is the 50% width of the CLK pulse. In a low pulse run D moves in the high phase after the priming edge, so the low pulse alone lets it in. Liberty's rise_constraint is the greater high pulse of the two data values and fall_constraint the greater low pulse.
- In Liberty's sense rise_constraint constrains a rising D. A hold run returns D to the old value after the edge, so the hold of a rising D comes from the run that carries 0 into the edge (flop_timing's hold_fall).
- Internal energy is what VPWR and the CLK and D sources deliver from the start of the input ramp to the end of the window (5 ns for a CLK rise, 1.2 ns for a CLK fall, 1 ns after the ramp for D), less the mean leakage of the states before and after over the window, less C V ΔV of the load where Q rises. Q's tables take off CLK's own rise energy with Q unchanged at the same D, so the CLK entry for that D plus Q's table is the energy of the edge. CLK has one entry for D low and one for D high. With D low, y discharges and precharges on every cycle, and a CLK cycle costs 44.5 fJ at tt, against 1.7 fJ with D high.
- Pin capacitance is the charge that the pin's source delivers through one edge at 0.0531329 ns over the supply, the greater of the states measured (D low and high for CLK, CLK low and high with Q low and high for D).
- Leakage is the mean static power over the last 10 us of a 100 us transient (Gear integration) after the state is set. The floating nodes b and f and, while CLK is high, y take tens of microseconds to settle. At ss these figures equal the DC operating point in every state. At tt the states CLK&!D&Q and CLK&D&Q still move (0.754 and 0.249 nW here, 2.8 and 1.8 nW when Q switched at the priming edge), and a DC operating point with Q set by `.nodeset` loses their stored 1.

### Figures

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Clock-to-Q rise, fall at 0.0531 ns and 3.43 fF (ps) | 219.7, 308.6 | 395.8, 506.3 |
| Clock-to-Q rise, fall at 0.0531 ns and 9.00 fF (ps) | 276.8, 343.9 | 485.3, 563.0 |
| Setup, D rising and falling, 0.01 ns CLK and D (ps) | 101.5, 202.8 | 232.9, 294.4 |
| Setup, D rising and falling, 0.282 ns CLK and 1.5 ns D (ps) | 485.5, 805.0 | 813.3, 1041.8 |
| Hold, D rising and falling, 0.01 ns CLK and D (ps) | 102.8, -128.5 | 189.3, -152.8 |
| Hold, D rising and falling, 0.282 ns CLK and 1.5 ns D (ps) | 431.9, -274.7 | 408.6, -250.1 |
| Min pulse high, low at 0.01 ns CLK (ps) | 173.2, 225.2 | 309.1, 369.8 |
| Min pulse high, low at 0.282 ns CLK (ps) | 418.9, 632.8 | 621.3, 780.2 |
| CLK, D capacitance (fF) | 6.25, 2.28 | 6.18, 2.25 |
| Leakage, least and greatest state (nW) | 0.240, 0.754 | 1.500, 4.248 |

The bench agrees with hewfet.flop_timing. At 100 ps on CLK and D and 5 fF, its setup and hold came within 7 ps of the Timing section's (tt setup 177.6 and 304.5 ps, ss setup 306.6 and 414.3 ps, ss hold -208.9 and 244.0 ps). tests/test_flop_tables.py checks Q's energy at 162 fF against C V^2 of the load on the schematic, because the unit tests run before the extraction. A rising Q took 0.558 pJ more than at 0.5 fF, against a C V^2 of 0.523 pJ, and a falling Q 0.002 pJ more. The extracted netlist gave 0.557 and 0.002 pJ.

The min pulse width holds at 5 fF only. With 162 fF on Q the least high pulse was 1.10 to 1.37 ns at tt and 1.82 to 2.23 ns at ss, from a one-off search whose script is not kept, and a 1 ns priming pulse left such a Q at its old value. We take this to be the qb keeper, which is gated by Q and so restores the old value when CLK falls before a slow Q is half way, but we did not probe qb. Liberty's min_pulse_width has no load axis, so this stays open with the flip-flop's other timing.

### Run time

One corner takes about 2.7 core-minutes, within the 4 we allow it. The figures are CPU seconds of ngspice and Python, from `python3 -m hewfet.flop_tables build/extracted/hewfet_tspc_dff_1.spice hewfet_tspc_dff_1 --corner C --out FOLDER` with three processes at a time, in a version of the command that read ngspice's CPU time as it reaped each process. The command now prints each job's wall time, and the library's characterisation is timed with `/usr/bin/time` in doc/budget.md. Other work was running on the machine (load average 1.0 and 2.0 just before the tt and ss runs).

| Job | Holds | tt (s) | ss (s) |
|---|---|---|---|
| search_0 | setup and hold at 1.5 ns D, pulse width | 57.1 | 56.3 |
| search_1 | setup and hold at 0.01 and 0.5 ns D | 53.5 | 55.8 |
| clk_to_q | Q's tables, CLK's power and capacitance | 23.1 | 21.8 |
| data_power | D's power and capacitance | 13.2 | 11.5 |
| leakage | eight states | 11.0 | 10.5 |
| Total | | 158.0 | 155.8 |
