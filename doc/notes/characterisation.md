# Characterisation

`make` characterises every drawn cell at tt_025C_1v80 and ss_100C_1v60 and writes build/lib/hewfet__tt_025C_1v80.lib and build/lib/hewfet__ss_100C_1v60.lib. `make update` copies them to lib/, and sign-off compares the committed files with the rebuilt ones within 1% or 0.5 ps. The flow is:

1. `signoff extract signoff/hewfet.toml CELL` writes build/extracted/CELL.spice for the six cells with logic. This is the netlist that the `arcs` check of sign-off simulates again, so we characterise it and no other.
2. `python3 -m hewfet.characterise --build build` writes build/char/CELL/CORNER/record.json for every cell, with tables, capacitances, leakage and energies in Liberty units.
3. `python3 -m hewfet.liberty` turns the records of one corner into a whole library, and `python3 -m hewfet.specify` writes the Verilog models of build/verilog/ with specify blocks taken from the tt library.

The models are libs.tech/combined/sky130.lib.spice of the kit. Thresholds follow the kit's hd Liberty: 50% for delay and 20% to 80% for slew, with slew_derate_from_library 1.0. Every input is a straight ramp, so a table slew s is applied as a 0% to 100% ramp of s / 0.6.

## Grid

The grid is one fixed set of points on every machine, because the committed Liberty must equal the rebuilt one.

| Axis | Points |
|---|---|
| Input slew (ns) | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 |
| Load of every combinational cell (pF) | 0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143 |

The slews are the hd library's own index. The load axis is that of the kit's xor2_1, which spans the hd range from 0.5 fF to the load where a _1 drive reaches about 1.5 ns of output slew. We use it for every combinational cell, including CGEN, where maj3_1 runs to 156 fF. At 156 fF the CGEN output needed more than the 4 ns settling window that we first gave it, and the larger window would have raised characterisation time by a third. max_capacitance of each output is the last point, 76.9 fF. The flip-flop's axes are in doc/notes/tspc.md.

## Benches

One ngspice process serves one combinational cell at one corner. It loads the models once and runs every transient from its `.control` block. The deck holds one copy of the cell for each output and load, each with its own VPWR source, its own input sources and its own load capacitor. A cell with two outputs (the XOR-XNOR) loads one output at a time and has one more copy with no load. Seven further copies, one for each slew, measure input edges that move no output.

The copies are run in three groups, and every transient drives one group while the inputs of the others sit at 0 V (a complementary input at the supply):

| Group | Copies | Settling after the ramp | Largest time step |
|---|---|---|---|
| near | the first four loads, up to 6.2 fF, and the unloaded copy | 1.5 ns | 5 ps below 0.1 ns of slew, 10 ps above |
| far | the last three loads | 5.0 ns | 10 ps below 0.1 ns of slew, 20 ps above |
| quiet | one copy for each slew, 0.5 fF | 2.1 ns | 5 ps |

Every input edge has a transient of its own, which starts from the operating point of the state before the edge. The driven input moves once, 0.2 ns in, with the other inputs held at a side state. Each edge therefore meets the cell as a signal held for many cycles leaves it. This matters in the mux, where p0 between MPA0 and MPS leaks toward 0 V while S is held high, and S falling must charge it again before Y can rise. Every output of every copy must be within 2% of its rail when the edge starts and again at the end of the window, or the run fails. The input sources are set with `alter @V[pwl]` before each transient, and each transient's plot is destroyed once its waves are written, because ngspice with a plot kept for each of its 180 runs took a third longer over the mux. Changing parameters with `alterparam` needs a `reset`, and a reset cost as much as the 3.5 ns transient that followed it (0.7 s each for 14 copies of CGEN).

We chose the time steps by comparing the tables of hewfet_aoi21_1 at tt, three slews, against a run with 5 ps steps everywhere. With 20 ps steps the fall slew at 0.5 fF moved by up to 3 ps, beyond the 2 ps floor of `arcs`, and 100 ps steps moved slews by up to 50%. With the steps above no delay or slew moved by more than half the `arcs` tolerance. A far run at 20 ps steps stopped with 'timestep too small' where a 17 ps ramp started after 5 ns of flat waveforms, so fast ramps take 10 ps steps in the far group too. A run that stops is never read, because every ngspice message with 'error', 'too small' or 'aborted' fails the process.

## What the records hold

- **Delay and slew.** For each output and input pin, every side state that moves the output is run at every slew and load. A pin whose function is non-unate (A and B of the XOR-XNOR) gets one timing group for each side state, with its `when` and the sense that the function has under it, and a default group. A default group takes, at each grid point, the delay, slew and energy of the slowest held side state, so its table is the slowest state point by point. Unate pins with several sensitising states (CGEN, B1 of AOI21) get the default group only. STA's minimum delay through these pins is then the slowest state's, so a hold path through them needs its own margin.
- **timing_sense** comes from the Liberty function by evaluating it over every input state (`hewfet.liberty.sense`). A unit test checks the senses of every cell against its hand-written Verilog in cells/.
- **Pin capacitance** is the charge that the input source delivers through one edge at 0.0531 ns, over the supply, rise and fall apart, the greatest over every side state measured.
- **Leakage** is an operating point for every input state, and it counts the power of every source, VPWR and the inputs.
- **Internal energy** of an arc is the energy that VPWR and every input source deliver from the start of the edge to the end of its window, less the mean leakage of the states before and after over the window, less C V^2 of the load only where the output rises. The input sources matter in the XOR-XNOR, whose inputs drive its pass devices (design review XR-4). Where two outputs move together, each output's table holds the energy with only that output loaded, less half the energy of the unloaded copy, so the two tables add up to the energy of the edge at both loads.
- **Input power** of a pin is the energy of an edge that moves no output, at each slew, the greatest over such side states. The XOR-XNOR has none, because every edge of A or B moves both outputs.

## Complementary inputs

MUX2I takes its select both ways round, S and S_N = !S, and its sign-off entry allows only those states (`legal = "S ^ S_N"`). The cell's entry in hewfet.characterise names S_N as the complement of S. Only S, A0 and A1 are driven. When S ramps, S_N ramps the other way on the same points, and every held state, operating point and idle copy keeps S_N opposite S, so an illegal state is never applied. The energy of an S edge counts both sources, and the pin capacitance of S_N is the charge from its own source over the supply, read on its own edge.

The Liberty function of Y is `!((S&A1)|(!S&A0))`, which names S alone, as the Verilog model does. S is then non-unate under the function by itself, and a tool that does not know the pair still reads it right. With S_N in the function, S would read as negative unate. S gets a timing group for each side state that moves Y ("!A0&A1" and "A0&!A1") and a default group, and A0 and A1 are negative unate.

S_N has timing groups of its own with the same tables, seen from S_N: non-unate by default, positive unate under "!A0&A1" and negative under "A0&!A1". In the netlist half of the select edges move Y through the S_N gates alone, and in the column S and S_N come from the two outputs of an XOR-XNOR with different delays, so timing analysis needs the S_N path. These groups carry no power tables, so each edge of the pair is counted once, on S. We built the library with and without them and ran sign-off's `liberty` and `arcs` on scratch copies. Both passed, and with the S_N groups `arcs` drove the pair from S_N and matched our tables. `--check-edges` also checks that every S_N edge has the table slew and starts within 1% of the slew of the S edge it follows.

The Verilog models in verilog/ hold the hand-written function and a specify block. Each path delay is the entry of the tt library's default timing group nearest 0.05 ns and 5 fF (0.0531329 ns, and 0.00620138 pF on the combinational axis or 0.00343455 pF on the flip-flop's). The flip-flop's setup, hold and pulse widths are the entries nearest 0.05 ns on both axes.

## Results at tt

`python3 benches/study/worst_arc.py` reads lib/hewfet__tt_025C_1v80.lib and the kit's hd Liberty at the same corner and interpolates every default delay table at 0.05 ns and 5 fF. Each row gives the slowest arc of the cell and of its nearest kit cell, the rise plus fall internal energy of that arc's input at the same point, and the largest input capacitance. The figures are from lib/ of commit e1201fc, whose tables of the XOR-XNOR, CGEN, AOI21 and the flip-flop are those of 2abba9d.

| Cell | Worst arc | Delay (ps) | Energy (fJ) | Largest input (fF) | Kit cell | Worst arc | Delay (ps) | Energy (fJ) | Largest input (fF) | Ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| hewfet_xor_xnor_1 | A to XN, rise | 279.7 | 31.58 | B 14.73 | xnor2_1 | A to Y, rise | 179.7 | 26.00 | B 4.56 | 1.56 |
| hewfet_cgen_1 | B to X, fall | 203.3 | 24.77 | B 4.21 | maj3_1 | C to X, fall | 363.8 | 27.44 | C 3.05 | 0.56 |
| hewfet_aoi21_1 | A2 to Y, rise | 139.5 | 17.55 | A1 2.85 | a21oi_1 | A2 to Y, rise | 168.7 | 15.01 | A1 2.35 | 0.83 |
| hewfet_mux2i_1 | A0 to Y, rise | 147.0 | 17.76 | S 3.89 | mux2i_1 | S to Y, rise | 201.9 | 15.25 | S 4.65 | 0.73 |
| hewfet_inv_1 | A to Y, rise | 60.8 | 7.69 | A 2.76 | inv_1 | A to Y, rise | 63.4 | 5.56 | A 2.30 | 0.96 |
| hewfet_tspc_dff_1 | CLK to Q, fall | 316.4 | 42.56 | CLK 6.25 | dfxtp_1 | CLK to Q, rise | 316.2 | 39.00 | CLK 1.79 | 1.00 |

The XOR-XNOR's worst arc is XN rising while A rises with B = 0, and its A and B pins present 14.6 fF each (design review CH-6). mux2i_1's S drives its own select inverter as well as the four select gates, so it presents more than our S, which has S_N beside it. At ss (`--lib lib/hewfet__ss_100C_1v60.lib --corner ss_100C_1v60`) the MUX2I's worst arc is 190.7 ps against 348.5 ps for mux2i_1 and the inverter's 74.4 ps against 87.7 ps for inv_1. In the sign-off run of commit e1201fc, `arcs` compared 343 items at both corners and every one agreed with ngspice, `liberty` passed its 98 items and `logic` its 29, with the mux's legal select states.

## Checks of our own

The tests of tests/test_characterise.py run on waveforms written by the test, where every figure is known:

- a delay, a slew and an energy of a known edge, leakage taken off over the window, and C V^2 taken off the rising output only
- an output 1.9% from its rail when the edge starts or at the end of a window passes and 2.1% fails, and a run whose recorded direction does not match its wave fails
- the slowest side state in both orders at two grid points
- operating points that are missing, garbled or not asked for, a missing wave column, a garbled or short wave file, a missing ngspice and an unknown cell, all of which must fail

Three tests run ngspice on one slew and two loads. A hand-written inverter with 50 fF must show the supply delivering C V^2 on the rising output within 10%, with both tables left within 10% of C V^2. The XOR-XNOR schematic must leave the same energy at 0.5 fF and 50 fF once C V^2 is taken off, within 10% of C V^2, and its A source must deliver more than 5 fJ through the rising edge. Both select edges of the mux schematic that move Y up must give the delay and slew of `hewfet.held_arcs` on the same netlist within 2%. The area in the Liberty is checked against the LEF's width times height by `liberty`, and by a unit test of `hewfet.characterise.area`.

## Arcs from held states

Sign-off runs `python3 -m hewfet.held_arcs` on the extracted mux and CGEN under the [[spec]] rows mux2i_held_select and cgen_held_carry, at both corners. It is a second bench, with its own deck and 2 ps time steps, for the arcs that are most sensitive to what an earlier edge leaves in the cell. Each copy starts from the operating point of its held state and takes one edge, and the bench compares delay and 20% to 80% slew with the committed Liberty at the same grid point. A default group is compared with the slowest of its states. The rows allow 5%, which is more than 2 ps at every point because the bench refuses any figure under 40 ps.

| Row | Arc and side states | Timing groups | Points (ns, fF) |
|---|---|---|---|
| mux2i_held_select | S and S_N to Y rising: S falling with A0 = 0 and A1 = 1, or rising with A0 = 1 and A1 = 0 | "!A0&A1" and default, of S and of S_N | 0.01 and 0.5, 0.01 and 6.2, 0.122 and 0.5, 1.5 and 0.5 |
| cgen_held_carry | C to X falling with A = 1 and B = 0, or A = 0 and B = 1 | default | 0.01 and 6.2, 0.122 and 6.2 |

The two states of C falling have delays within a few picoseconds and slews 10% apart at ss, so the default group's slew follows whichever state is slower. In the clean CI runs of commits fa62f83 (2 cores) and 80f3e2f (all cores) the worst errors were 0.47% (tt) and 0.57% (ss) for the mux, and 0.81% and 0.26% for CGEN. tests/test_held_arcs.py checks the bench's delay and slew of both edges of an inverter against a plain ngspice deck, within 1%.

## The ramp fault

tests/faults/ramp_of_s.patch makes hewfet_aoi21_1 at tt_025C_1v80 use a 0-100% ramp of s in place of s / 0.6. Its build, `make one CELL=hewfet_aoi21_1 CORNER=tt_025C_1v80`, characterises that cell at that corner alone and writes the tt library again from the records already built. In a whole sign-off run of commit 99053ce, `arcs` caught it: the faulty table gave 54.52 ps for A1 to Y falling at 122.5 ps and 0.5 fF, where ngspice gave 67.51 ps. Our own check of the applied edges, `python3 -m hewfet.characterise --check-edges build/char/CELL/CORNER`, reads every applied input edge of a run and fails unless its 20% to 80% time is the table slew within 1%. It is tested in tests/test_characterise.py and is not a [[fault]] command, because `arcs` catches the fault.
