# TSPC flip-flop

hewfet_tspc_dff_1 registers the sum and carry of a bit of the carry-save column, Q = D at the rising edge of CLK. It is a true single-phase clock flip-flop of three stages and an output inverter. Its keepers hold the nodes that float while the clock is stopped, and none of them opposes a stage while that stage evaluates.

| Stage | Devices | While CLK is low | While CLK is high |
|---|---|---|---|
| 1 | MP1, MP2, MN1 | x = not D | x can only fall |
| 2 | MP3, MN2, MN3 | y precharged high | y = not x, evaluated once |
| 3 | MP4, MN4, MN5 | qb holds | qb = not y |
| Output | MP5, MN6 | Q = not qb | Q = not qb |

| Keeper | Devices | Holds | Gate, foot |
|---|---|---|---|
| x | MN7, with the inverter MP7 and MN11 | x low after a 1 was stored and D fell | xb, foot b of MN3 |
| y | MN9 | y low after a 0 was stored and D rose | c, foot b of MN3 |
| qb | MP6 through MP9, and MN10 (L 0.35 um) | qb in both states while CLK is low | Q; MP9 is clocked, MN10's foot is c of MN5 |

Every device is 0.42 um (n) or 0.65 um (p) wide, and every L but MP6's and MN10's is 0.15 um.

- MN7 conducts only while xb is high, that is while x is already low, and its foot is open while CLK is low. It never opposes x rising or stage 2 discharging y. MN7 and MN2 never conduct together, so they never join x to y through b.
- MN9's gate c is held at 0 V by MN5 while y is high. It turns on only once y has fallen and MN4 has passed the rising qb to c. While a 1 was stored over a 0 at ss_100C_1v60 with nominal devices, c rose to at most 0.22 V on the extracted cell and y did not move.
- MP9 cuts MP6 off while CLK is high, so the pull-up keeper never opposes stage 3 pulling qb low. MN10 shares c with MN5, so it is cut off while y is low and never fights MP4 when qb must rise.

Storing a 0 needs x high before the edge through MP1 and MP2 in series, and xb low as well, because the x keeper turns on with the clock. With MN7 taken out of the extracted netlist the setup for D = 0 at tt is 252.2 ps, against 302.7 ps with it.

## Layout

The cell is 17 sites wide (7.82 by 5.44 um, 42.54 um2, against 20.02 um2 for dfxtp_1 at half our height). The n row is two diffusion chains, xb x VGND D x xb b x y c b CLK VGND and c CLK qb Q c y VGND qb Q. The p row has xb x VPWR D a CLK x over the first chain, where a spans the columns from D to the clock column, and y CLK VPWR CLK e Q qb y VPWR qb Q over the second. The x inverter, D, both clock columns of the n row, Q, y and qb are shared gate columns. The x keeper, MN2's x and the y keeper are n-only columns whose poly ends at their pad. MP9's clock gate is p-only and joins the second clock column by poly over the p row, so it has no pad.

- x rises on li1 from its n strap between D and the x keeper to the high lane, which passes MN2's pad and climbs beside the first clock column into the p row, over a to the p strap. The low lane takes x left to the inverter's pad.
- The inverter's straps are at the left edge, so xb cannot join them on li1 without crossing D's lane. xb runs on met1 instead, a line in the low zone from the n strap to the x keeper's pad and a riser at x = 0.87 um to the p strap, clear of the met1 of a drop on D.
- c runs on li1 in the low zone from the y keeper's pad to the left end of the second n chain. b and c each join their two n straps under the n row on li1.
- y runs on one met1 line through the low zone, from a riser on its n strap to the y pad of stage 3, with a branch up to MP3's p strap.
- qb runs on li1: up from its n strap, along the low zone to a riser from its p strap, and on to the output inverter in the high zone.
- Both CLK pads drop through doubled mcons and via1 to a met2 bus in the high zone. The CLK pin is a met2 column on track 9 (x = 4.37 um) from 0.38 um above the bottom edge to 0.38 um below the top. The cell draws no met3.
- D enters at the left on row 2.89 um, with a lane long enough for the second mcon of a drop. Q leaves at the right on row 2.89 um from an li1 column moved past the output inverter's pad, and joins the qb keepers' gate on met1.

Twelve n straps hold one licon each, and reports/contacts.md lists them with the reason. Every gate contact, mcon and via1 joint has two cuts.

## Retention

Retention is measured at ff_100C_1v95, where an off pfet_01v8 leaks most, by `python3 -m hewfet.retention` (row tspc_retention of `signoff run signoff/hewfet.toml`). Eight copies of the extracted cell run in one transient, one for each stored value, clock level and D held or changed 300 ps after the capturing edge, with 2 fF on Q. A case is lost when Q leaves 10% of its rail.

| Netlist | Shortest time held | Cases lost |
|---|---|---|
| hewfet_tspc_dff_1, extracted | 5 us, the whole window | none |
| the schematic without MN7, MN9, MP6 and MN10 | 53.5 ns | stored 1, clock high, D changed (53.5 ns); stored 1, clock low (91.3 ns, D held or changed); stored 0, clock high, D changed (130 ns) |

The keepers hold a static level, so the limit of 1 us is met with the window to spare. The keeperless figures come from hewfet.retention on the netlist that tests/test_retention.py builds from the CDL.

## Capture under local mismatch

`python3 -m hewfet.capture` (row tspc_capture_mismatch) runs one copy of the extracted cell for each CLK slew of the Liberty, 0.01 to 0.282311 ns, with 5 fF on Q, on the combined models with the local mismatch section of the corner. CLK has a 6 ns period. A priming edge stores 0, and D then carries 0 1 0 0 1 1 0 into the following rising edges, so every value is stored over each old value, moving 0.5 ns after each falling CLK edge with 0.1 ns ramps. Q is read as the next rising ramp starts. A copy fails when Q is more than half the supply away from the stored value at a read, or crosses mid-rail where the stored value equals the old one. Sign-off runs 20 seeded samples at tt_025C_1v80 and at ss_100C_1v60, and every copy of every sample must pass. The bench also prints the slowest clock-to-Q of its copies, which shows that each sample draws its own devices.

| Run | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Samples with a failing copy | 0 of 20 | 0 of 20 |
| Slowest clock-to-Q, least and greatest over the samples (ps) | 278.0, 347.9 | 418.9, 537.5 |

The figures come from `signoff sim signoff/hewfet.toml tspc_capture --samples 20 --corner C` at commit 2d3098d. Run alone with seeds 1 to 200 at each corner on the same netlist (`python3 -m hewfet.capture build/extracted/hewfet_tspc_dff_1.spice hewfet_tspc_dff_1 --corner C --seed N --out FOLDER`), 1000 copies a corner, no copy failed, and the slowest clock-to-Q was 270.9 to 360.9 ps at tt and 432.8 to 557.6 ps at ss. The bench was also run on the extracted cell of e0e6c34 at fs with nominal devices, through `hewfet.capture.run` with the fs section of the combined models and the supply, temperature and load below. `--corner` takes only tt_025C_1v80, ss_100C_1v60 and ff_100C_1v95, and the load was set through the module's LOAD. No copy failed in any of the four runs.

| Supply (V) | Temperature (C) | Load on Q (fF) | Slowest clock-to-Q (ps) |
|---|---|---|---|
| 1.95 | 100 | 5 | 317.3 |
| 1.95 | -40 | 5 | 299.7 |
| 1.95 | -40 | 162 | 1287.9 |
| 1.60 | 100 | 162 | 1687.9 |

tests/test_capture.py runs the bench on the first design's schematic at fs, 1.95 V, 100 C with nominal devices, where the copy at 0.282311 ns loses every stored 1, and on the kit's dfxtp_1 at tt with one seed, where no copy fails.

## Timing

`python3 -m hewfet.flop_timing NETLIST CELL --corner C` on the netlists of `signoff extract`, at commit 2d3098d, with straight ramps of 100 ps (20% to 80%) on CLK and D and 5 fF on Q. Delays run from 50% of CLK to 50% of Q. Setup and hold come from 12 bisection steps (0.37 ps). A pass must reach the captured value within 10% of its rail no later than 1.1 times the clock-to-Q of a relaxed run, and hold it until just before the next rising edge with D left at its changed value. rise and fall name the value that D carries into the edge. Hold is the time from CLK to the return of D, so a negative hold lets D change before the edge.

| Corner | Cell | CLK to Q rise (ps) | CLK to Q fall (ps) | Setup, D = 1 (ps) | Setup, D = 0 (ps) | Hold, D = 1 (ps) | Hold, D = 0 (ps) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | hewfet_tspc_dff_1 | 200.4 | 269.2 | -15.5 | 302.7 | -221.1 | 69.7 |
| tt_025C_1v80 | dfxtp_1 | 341.3 | 342.8 | 69.5 | 122.6 | | |
| ss_100C_1v60 | hewfet_tspc_dff_1 | 302.7 | 422.6 | -19.9 | 425.1 | -292.1 | 115.8 |
| ss_100C_1v60 | dfxtp_1 | 544.7 | 558.7 | 136.5 | 213.4 | -61.8 | -75.3 |
| ff_100C_1v95 | hewfet_tspc_dff_1 | | | | | -153.0 | 55.4 |
| ff_100C_1v95 | dfxtp_1 | | | | | -36.1 | -24.8 |

The dfxtp_1 rows were measured at commit 0fc1c4c with the same command. With `--slew-ps 53.13 --load-ff 3.43` it gives dfxtp_1 a clock-to-Q of 312.0 / 319.0 ps at tt, against 307 / 297 ps in the kit's Liberty. tests/test_flop_timing.py checks the setup and hold bisections against scans in 10 ps steps on the kit's dfxtp_1.

Our flip-flop is faster than dfxtp_1 to either value of Q and needs no setup for D = 1, but it needs 2.5 times dfxtp_1's setup for D = 0 at tt and a positive hold for D = 0, 116 ps at ss. The flip-flop's setup and hold stay open in signoff/pending.

## Wiring

From `python3 -m hewfet.wiring` on the netlist of `signoff extract` (row tspc_signal_wiring), at commit 2d3098d:

| Figure | hewfet_tspc_dff_1 | dfxtp_1 |
|---|---|---|
| Signal wiring (fF) | 8.218 | 8.294 |
| CLK (fF) | 1.896 | 0.493 |
| D, Q (fF) | 0.696, 1.327 | 0.627, 0.374 |
| Largest internal net (fF) | y 1.847 | 2.950 |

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

at both corners, with a max step of 10 ps, at commit 2d3098d. Clock-to-Q is in ps, rise and fall naming the value captured.

| CLK slew (ns) | tt rise 0.5 fF | tt fall 0.5 fF | tt rise 162 fF | tt fall 162 fF | ss rise 0.5 fF | ss fall 0.5 fF | ss rise 162 fF | ss fall 162 fF |
|---|---|---|---|---|---|---|---|---|
| 0.01 | 125.8 | 212.7 | 1471.8 | 1054.2 | 205.7 | 339.6 | 2014.8 | 1736.4 |
| 0.0230506 | 130.2 | 216.7 | 1476.3 | 1059.0 | 210.6 | 344.8 | 2019.9 | 1742.4 |
| 0.0531329 | 140.9 | 226.3 | 1487.4 | 1069.2 | 222.9 | 357.1 | 2032.6 | 1755.8 |
| 0.122474 | 165.3 | 245.9 | 1512.9 | 1089.2 | 251.7 | 384.0 | 2062.2 | 1783.4 |
| 0.282311 | 210.0 | 282.5 | 1559.7 | 1126.1 | 316.9 | 441.3 | 2129.7 | 1841.4 |
| 0.650743 | 271.9 | 335.3 | 1622.6 | 1179.6 | 439.1 | 548.6 | 2255.4 | 1949.3 |
| 1.5 | 345.7 | 407.8 | 1698.5 | 1251.5 | 629.5 | 727.2 | fails | 2128.5 |

Q reaches both values within the window at every slew and load but one: at ss, 1.5 ns and 162 fF, a rising Q is late rather than lost, at 0.896 of the supply when the window closes. What limits the axis is the clock-to-Q at 0.5 fF, which passes twice its 0.01 ns figure at 0.650743 ns at both corners. The scan between the two points shows that tt limits the axis.

| Limit | tt | ss |
|---|---|---|
| Clock-to-Q at 0.5 fF first above twice that at 0.01 ns | 0.52 ns (rise, 2.02 times) | 0.56 ns (rise, 2.01 times) |
| A value lost, at 0.5 fF or 162 fF | none up to 1.5 ns | none up to 1.5 ns |

CLK therefore has a max_transition of 0.282311 ns, the same at both corners. D works at 1.5 ns, the end of its axis, so D keeps the kit's max_transition of 1.5 ns.

### Measurements

- Setup, hold and pulse width use the pass rule of the Timing section (capture, hold Q within 10% of its rail to the next rising edge, arrive within 1.1 times the clock-to-Q at the long end of the bracket) with 5 fF on Q. Setup and hold take 12 bisection steps, the pulse widths 9 steps over 20 ps to 1.5 ns (2.9 ps). The brackets grow with the ramps. In a hold run D arrives 1 ns plus half the CLK ramp plus the whole D ramp before the edge, so the new value is complete at the long end. At the short end D is back after a 0.1 ns pulse.
- The pulse width is the 50% width of the CLK pulse. In a low pulse run D moves in the high phase after the priming edge, so the low pulse alone lets it in. Liberty's rise_constraint is the greater high pulse of the two data values and fall_constraint the greater low pulse.
- In Liberty's sense rise_constraint constrains a rising D. A hold run returns D to the old value after the edge, so the hold of a rising D comes from the run that carries 0 into the edge (flop_timing's hold_fall).
- Internal energy is what VPWR and the CLK and D sources deliver from the start of the input ramp to the end of the window (5 ns for a CLK rise, 1.2 ns for a CLK fall, 1 ns after the ramp for D), less the mean leakage of the states before and after over the window, less C V ΔV of the load where Q rises. Q's tables take off CLK's own rise energy with Q unchanged at the same D, so the CLK entry for that D plus Q's table is the energy of the edge. CLK has one entry for D low and one for D high. With D low, y discharges and precharges on every cycle, and a CLK cycle costs 34.4 fJ at tt and 0.0531329 ns, against 0.4 fJ with D high.
- Pin capacitance is the charge that the pin's source delivers through one edge at 0.0531329 ns over the supply, the greater of the states measured (D low and high for CLK, CLK low and high with Q low and high for D).
- Leakage is the mean static power over the last 10 us of a 100 us transient (Gear integration) after the state is set, because the floating node b and, while CLK is high, y take tens of microseconds to settle. Sign-off's `arcs` leaves out the flip-flop's leakage states that a DC operating point loses.

### Figures

| Figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| Clock-to-Q rise, fall at 0.0531 ns and 3.43 fF (ps) | 169.8, 246.1 | 263.5, 388.4 |
| Clock-to-Q rise, fall at 0.0531 ns and 9.00 fF (ps) | 219.5, 278.4 | 331.4, 440.9 |
| Setup, D rising and falling, 0.01 ns CLK and D (ps) | -12.0, 254.2 | -16.5, 377.0 |
| Setup, D rising and falling, 0.282 ns CLK and 1.5 ns D (ps) | -17.0, 653.0 | 117.4, 806.0 |
| Hold, D rising and falling, 0.01 ns CLK and D (ps) | 64.4, -164.7 | 117.9, -238.0 |
| Hold, D rising and falling, 0.282 ns CLK and 1.5 ns D (ps) | 149.3, -538.2 | 77.9, -642.5 |
| Min pulse high, low at 0.01 ns CLK (ps) | 147.2, 225.2 | 239.7, 335.1 |
| Min pulse high, low at 0.282 ns CLK (ps) | 251.2, 384.2 | 387.1, 479.6 |
| CLK, D capacitance (fF) | 5.18, 2.21 | 5.15, 2.18 |
| Leakage, least and greatest state (nW) | 0.340, 1.040 | 1.715, 4.456 |

The figures are read from lib/hewfet__tt_025C_1v80.lib and lib/hewfet__ss_100C_1v60.lib at commit 2d3098d.

The bench agrees with hewfet.flop_timing. At 100 ps on CLK and D and 5 fF, flop_tables' own search came within 0.8 ps of the Timing section's (tt setup -15.5 and 302.8 ps, ss setup -19.4 and 424.5 ps, ss hold -291.3 and 115.4 ps, each named as in the Timing section). tests/test_flop_tables.py checks Q's energy at 162 fF against C V^2 of the load on the schematic, because the unit tests run before the extraction. A rising Q took 0.515 pJ more than at 0.5 fF, against a C V^2 of 0.523 pJ, because Q is still 0.04 V short of its rail when the 5 ns window ends, and a falling Q 0.001 pJ more. The extracted netlist gave 0.514 and 0.001 pJ.

The min pulse width holds at 5 fF only. With 162 fF on Q the same search, its load alone changed, cannot start: at the long end of its bracket (a 1.5 ns pulse, Q read 1.2 ns after CLK falls) Q is still moving toward the new value, at 0.74 to 0.81 of the supply for a 1 at tt and 0.56 to 0.65 at ss, and 0.23 to 0.32 for a 0 at ss, and no stored value is lost. Liberty's min_pulse_width has no load axis, so this stays open with the flip-flop's other timing.

### Run time

One corner takes 6.7 to 7.1 core-minutes. The figures are the wall times of each job of `python3 -m hewfet.flop_tables build/extracted/hewfet_tspc_dff_1.spice hewfet_tspc_dff_1 --corner C --out FOLDER --workers 3` at commit 2d3098d, one corner after the other with no other work on the machine (one-minute load 0.3 before the tt run and 2.4 before the ss run, which includes the tt run). The first design, run the same way at tt, took 363.3 s in all, so the second costs a tenth more. The library's characterisation is timed in doc/budget.md.

| Job | Holds | tt (s) | ss (s) | tt, first design (s) |
|---|---|---|---|---|
| search_0 | setup and hold at 1.5 ns D, pulse width | 147.3 | 162.9 | 137.7 |
| search_1 | setup and hold at 0.01 and 0.5 ns D | 147.2 | 156.2 | 130.2 |
| clk_to_q | Q's tables, CLK's power and capacitance | 60.0 | 55.6 | 48.2 |
| data_power | D's power and capacitance | 25.1 | 26.7 | 23.8 |
| leakage | eight states | 22.7 | 24.6 | 23.4 |
| Total | | 402.3 | 426.0 | 363.3 |
