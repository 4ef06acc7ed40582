# hewfet

hewfet is a library of SKY130 standard cells for datapath slices. Every cell is placed on a 5.44 um double-height bit, the site unithddbl, so that a slice of a datapath fills two standard rows of the kit. The circuits come from the thesis "A High Performance Modulo 2^n+1 Squarer Design Based on Carbon Nanotube Technology". We write the CDL of each cell by hand, and Python draws the layout and writes the GDS and LEF views from it. The Liberty files at tt_025C_1v80 and ss_100C_1v60 come from our own ngspice runs on the extracted cells, and the Verilog models carry delays taken from the tt Liberty. The library is characterised and checked at these two corners only. The flip-flop's retention is also checked at ff_100C_1v95, where its hold is measured but not yet checked by sign-off. The skewed sf and fs corners are not checked in this release. At fs, 1.95 V and 100 C with nominal devices, a run of the capture bench on the extracted flip-flop stored every value with CLK edges of up to 0.282 ns (doc/notes/tspc.md).

## Cells

| Cell | Function |
|---|---|
| hewfet_xor_xnor_1 | X = A xor B, XN = not X |
| hewfet_cgen_1 | X = majority(A, B, C), the carry of a carry-save bit |
| hewfet_aoi21_1 | Y = !((A1 & A2) \| B1) |
| hewfet_mux2i_1 | Y = !(S ? A1 : A0), with a complementary select S_N = !S |
| hewfet_inv_1 | Y = !A |
| hewfet_tspc_dff_1 | Q = D at the rising edge of CLK, a true single-phase clock flip-flop whose keepers never oppose a stage as it evaluates |
| hewfet_tap_1 | well and substrate tie, also the end cell of a row |
| hewfet_fill_1, hewfet_fill_2, hewfet_fill_4 | fill of 1, 2 and 4 sites: rails, n-well and implants with no devices |

A and B of hewfet_xor_xnor_1 drive pass devices, so its Liberty, measured with ideal ramps on A and B, gives shorter delays than the cell shows behind a real driver. Time a path through it with margin or in simulation.

## Tools

- Python 3.11 as python3.11 or python3, and no other version, because the pins in pyproject.toml were resolved on it
- ngspice, Magic, Netgen, KLayout, OpenROAD with OpenSTA (sta), Yosys and Icarus Verilog, as installed on the machine
- `signoff`, the project's sign-off command
- make

A run of `signoff` is signed off only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that every failing item has a row in signoff/pending, and the library is not signed off yet.

## Building and testing

On a fresh machine, with the tools above installed:

    make          # builds every view under build/, Liberty included
    make test     # unit tests, a clean rebuild, the routed block, then sign-off

The first `make` creates a venv in .venv and installs from PyPI the exact versions that pyproject.toml pins: gdstk, klayout (imported as klayout.db), liberty-parser, pytest and the packages they depend on. Every target runs Python from this venv. A change to pyproject.toml makes the next `make` create the venv again, and `make clean` removes build/ but leaves .venv alone.

Sign-off also runs the flip-flop's retention bench (`python3 -m hewfet.retention`), which sets its own corner, ff_100C_1v95, where leakage is worst, and its capture bench under the kit's local mismatch (`python3 -m hewfet.capture`), 20 seeded samples at each corner. It also re-simulates chosen arcs of the mux and CGEN from held input states and compares them with the committed Liberty (`python3 -m hewfet.held_arcs`, doc/notes/characterisation.md). `python3 -m hewfet.flop_timing` measures the flip-flop's clock-to-Q, setup and hold at a given corner on an extracted netlist.

`make` runs `make views` (GDS, .mag, LEF and the contact report) and then `make lib`, which extracts the cells with `signoff extract`, characterises them (`python3 -m hewfet.characterise`, doc/notes/characterisation.md), writes build/lib/hewfet__tt_025C_1v80.lib and build/lib/hewfet__ss_100C_1v60.lib and the Verilog models of build/verilog/. `make one CELL=name CORNER=corner` characterises one cell at one corner and writes that corner's Liberty again from the records already built.

`make views` also writes the contact report build/reports/contacts.md, which lists every node of every cell that is joined to the layer above by a single cut, with the reason a second cut does not fit.

The committed LEF, Liberty and Verilog views and the contact report must equal the ones just built, and sign-off checks this (Liberty figures within 1% or 0.5 ps). After a change to a cell, run `make update` to copy build/lef/*.lef into lef/, build/lib/*.lib into lib/, build/verilog/*.v into verilog/ and the contact report into reports/, then commit the four folders. GDS files are never committed.

`make` writes each cell as GDS and as a Magic .mag from the same geometry. Sign-off runs whole on the GDS (`signoff run signoff/hewfet.toml`), and a second run repeats the drawn checks on the .mag views (`signoff run signoff/hewfet.toml -D view=mag --only drawn`), which ends SIGNOFF PARTIAL by design. Only the whole run can sign off. `make block` places and routes the block flow/csa4_gp with OpenROAD and streams it to build/csa4_gp/final.gds, which the check `routed` reads.

`make unit` runs the unit tests alone and `make signoff` runs both sign-off runs alone on the current build. CI runs .ci/run, which installs make with apt-get, checks that the tools are on PATH and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| hewfet/ | the Python package: PCells, cell layouts, writers and checks |
| rules/ | the design rule table, with kit and relaxed values |
| cells/ | hand-written CDL and Verilog model of every cell |
| lef/ | committed LEF views |
| lib/ | committed Liberty at tt_025C_1v80 and ss_100C_1v60 |
| verilog/ | committed Verilog models with specify blocks |
| reports/ | the committed contact report |
| flow/ | the routed block: netlist, OpenROAD and KLayout scripts |
| signoff/ | sign-off configuration, limits and the pending list |
| benches/ | ngspice decks that sign-off runs, and studies of single cells in benches/study/ |
| doc/ | engineering notes |
| tests/ | unit tests and their cases |
