Design review
=============

This table keeps the failing cases found in review of the plan and of the specification,
with what we did about each and the test or run that covers it. DR-1 to DR-11 came from
the first review. XR-1 to XR-6 came from a second review that read the plan and the
specification without simulating; we ran the shortest simulation that would show each
case where the part exists. MF-1 to MF-5 are measurements of the first cells (extraction,
benches beside the kit's cells and a place-and-route trial), and FR-1 to FR-5 came from
the review of floorplan v2. RB-1 and RB-2 are what a place-and-route trial of 40 slices
found, and RR-1 to RR-4 came from the review of the plan that put the routed block
first. CG-1 to CG-3 came from drawing and measuring CGEN, and CT-1 and CT-2 from the
first contact report. TS-1 to TS-4 came from drawing and measuring the flip-flop, and CH-1 to CH-8 from
characterising the library. MX-1 to MX-4 came from drawing and characterising MUX2I and the
inverter, and SP-1 to SP-3 from the sum-path study. Where the part is not built yet, the rule is written into its row of
signoff/pending and the case waits for it.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1
     - high
     - A build that writes the committed LEF in place makes [[rebuilt]] compare a view
       with itself, so a stale view lands.
     - ``make`` writes only under build/. ``make update`` copies build/lef and
       build/verilog over lef/ and verilog/. [[rebuilt]] names the two sides apart.
     - tests/test_build.py (the build touches nothing outside its out folder);
       ``rebuilt`` in every ``signoff run``.
   * - DR-2
     - high
     - Met2 near the top or bottom edge shorts to the via stacks that the power grid
       drops on the rails.
     - Met2 and above stay 0.38 um inside both edges (floorplan.UPPER_INSET). The
       XOR-XNOR's met2 buses keep it.
     - tests/test_floorplan.py (met2 inset on every slice, and a met2 shape at 0.375 um
       that must be caught); ``routed`` on flow/csa4_gp, whose met4 grid drops via
       stacks on every rail it crosses.
   * - DR-3
     - high
     - Characterisation sized for 8 cores takes CI past its time limit on 2 cores.
     - One fixed grid, one model load per combinational cell and corner (five processes
       for the flip-flop), several loads per transient, sources set with ``alter`` so
       no transient needs a ``reset``. The ramp fault characterises one cell at one
       corner.
     - doc/budget.md, timed on all cores and under ``taskset -c 0,1``.
   * - DR-4
     - high
     - A rule-table test against the manufacturing deck finds the SRAM-core difftap.2
       and lacks poly.7, poly.8, licon.11, difftap.8 and difftap.10.
     - Each row names its deck (sky130A.lydrc or Magic's sky130A.tech), rule and
       message. hewfet.decks reads both decks.
     - tests/test_rules.py: every row found by name and message with its kit value; a
       made-up rule and difftap.2 at the wrong variant fail.
   * - DR-5
     - medium
     - The block and the column needed cells drawn much later.
     - The column uses only the central cells; the block takes each cell as it is drawn.
       MUX2I and the inverter make the sum of bits 0 and 1 in the block.
     - ``routed`` on flow/csa4_gp, which holds every row cell drawn so far.
   * - DR-6
     - medium
     - The ramp fault moves delay by about 1.3 ps, under the 2 ps floor of ``arcs``.
     - Read which point ``arcs`` compared; our test of the applied edge stands in if it
       misses. ``arcs`` compares one point of each table, chosen across the grid, and
       caught the fault planted in hewfet_aoi21_1 at tt: A1 to Y fall at 122.5 ps and
       0.5 fF read 54.52 ps from the faulty table against 67.51 ps in ngspice.
     - The [[fault]] tests/faults/ramp_of_s.patch, built with ``make one``;
       ``python3 -m hewfet.characterise --check-edges`` and its tests in
       tests/test_characterise.py (a ramp of s fails, 1.1% off fails, 0.9% passes).
   * - DR-7
     - medium
     - Met1 tracks at 0.34 k put a wire 0.03 um from the VGND rail and off the router's
       tracks.
     - Tracks and li1 port rows at y = 0.17 + 0.34 k (floorplan.TRACKS).
     - tests/test_floorplan.py (every signal pin centre on a track, and a pin moved
       5 nm that must be caught); ``drc`` and ``abutment``.
   * - DR-8
     - medium
     - Subtracting C V^2 on both output edges makes internal energy negative.
     - Subtract it only where the output rises, and see XR-4.
     - tests/test_characterise.py: an inverter with 50 fF keeps both tables within 10%
       of C V^2 and its supply gives C V^2 on the rising output; the XOR-XNOR schematic
       leaves the same energy at 0.5 and 50 fF. tests/test_flop_tables.py: Q of the
       flip-flop at 162 fF against 0.5 fF. ``arcs`` energy at both corners.
   * - DR-9
     - high
     - An n-well that stops at the slice edge leaves p+ diffusion and n+ taps short of
       the 0.18 um enclosure at an open row end.
     - The n-well runs 0.19 um past the left and right edges of every slice
       (floorplan.frame). The tap slice also ends rows.
     - tests/test_floorplan.py (overhang of exactly 0.19 um; 0.185 um must be caught);
       ``drc`` of each slice between taps and ``abutment``.
   * - DR-10
     - high
     - Retention and hold checked at ss miss the worst leakage, which is at ff, 1.95 V,
       100 C.
     - Retention and hold at ff_100C_1v95, in benches that set their own corner, so the
       Liberty corners stay tt and ss.
     - Row tspc_retention (bench ``python3 -m hewfet.retention``, at least 1 us); hold
       at ff_100C_1v95 from ``python3 -m hewfet.flop_timing`` in doc/notes/tspc.md.
   * - DR-11
     - medium
     - Calling the mux data inputs non-unate makes ``liberty`` and ``arcs`` fail on S.
     - S is non-unate with two ``when`` states; A0 and A1 are negative unate. The
       characteriser takes every sense from the Liberty function, which names S alone,
       and only legal select states are applied, with S_N ramping opposite S.
     - tests/test_liberty.py checks each pin's sense against the cell's Verilog for
       every cell with a case record, MUX2I included; ``liberty`` and ``arcs`` on
       hewfet_mux2i_1 at both corners.
   * - XR-1
     - high
     - In the ten-transistor XOR-XNOR the pass pFET lets A charge the load on X, so the
       driver of A carries the output load, which no Liberty pin capacitance expresses.
     - The case held in simulation: with the bare core, 20 fF on X raised the charge
       drawn through A by 35.7 fC (C V is 36.0 fC). hewfet_xor_xnor_1 keeps the core
       and drives X and XN through inverters, and the change fell to 0.0 fC. A still
       draws 19.2 fC per rising edge with B = 0, independent of the load, so its
       pin capacitance must come from the charge drawn with a real driver.
     - Row xor_input_load_isolation of signoff/hewfet.toml (bench benches/xor_load.sp,
       extracted netlist, both corners, at most 2 fC); the study in
       doc/notes/xor_input_load.md (benches/study/run_xor_input_load.py).
   * - XR-2
     - high
     - A hold bisection that only checks clock-to-Q accepts a flip-flop that captures
       the value and loses it before the next edge.
     - A pass must also keep Q at the captured value until just before the next rising
       edge, with D left at its changed value, for both data values, and reach it within
       1.1 times the clock-to-Q of a relaxed run. ``python3 -m hewfet.flop_timing``
       bisects setup and hold that way on the extracted cell. Without the arrival limit,
       a D = 0 at the setup limit of our cell reached Q only about 2 ns after the edge,
       when CLK fell, and the bisection accepted it.
     - tests/test_flop_timing.py (a Q that captures and flips back before the next edge,
       and one that arrives 1 ps past its limit, must fail; bisections against scans on
       dfxtp_1); figures in doc/notes/tspc.md; the Liberty tables are row
       brief:bench:hold of signoff/pending.
   * - XR-3
     - high
     - A retention bench that holds D steady misses the case where D changes after the
       hold time and a floating node charges through one off pFET.
     - Retention for both stored values and both clock levels, with D held and with D
       changed 300 ps after the capturing edge, eight copies in one transient at
       ff_100C_1v95. Without its five keepers the schematic lost the stored 1 after
       11.6 ns (clock high, D changed), 91 ns (clock low) and the stored 0 after 127 ns
       (clock high, D changed). With them every case of the extracted cell held Q
       within 10% of its rail for the whole 5 us window.
     - Row tspc_retention of signoff/hewfet.toml (at least 1 us); tests/test_retention.py
       (the keeperless schematic loses exactly those four cases, and a leaking ideal
       cell against C dV / I).
   * - XR-4
     - high
     - Energy taken from VPWR alone leaves out what the XOR-XNOR draws from its inputs.
     - The case held for the bare core: with 10 fF on X, A delivered 51.8 fJ and VPWR
       -1.7 fJ. With the output inverters the load energy comes from VPWR, but A still
       delivers 27.1 fJ per rising edge. The characteriser must integrate the energy
       of VPWR and of every input source, and subtract C V^2 for each loaded output
       that rises. ``hewfet.characterise`` does so.
     - doc/notes/xor_input_load.md; tests/test_characterise.py (the A source of the
       XOR-XNOR schematic delivers more than 5 fJ through a rising edge, and the
       energy counts it); ``arcs`` energy items.
   * - XR-5
     - medium
     - Nets that cross a slice in the column find no free met1 track, and the cells must
       be redrawn after they are characterised.
     - Three met1 tracks are kept free of every slice shape (floorplan.RESERVED_TRACKS).
       On floorplan v2 they are 0.51 um in the VGND band and 4.59 and 4.93 um in the
       VPWR band, and slice met1 stays between 0.74 and 4.36 um. The tiler is not
       built yet.
     - tests/test_floorplan.py (no met1 in a reserved band, a met1 shape at the band
       edge); tests/test_port_plan.py (crossing nets on reserved tracks, never two on
       one track over a slice).
   * - XR-6
     - high
     - A column bench that changes inputs only while CLK is low and samples soon after
       the edge passes with transparent latches.
     - Inputs change while CLK is high, after the hold time, and S and CO are sampled
       just before the next rising edge and compared with the vector captured at the
       previous edge. The column is not built yet.
     - Row brief:bench:column of signoff/pending.
   * - MF-1
     - high
     - Wiring, not sizing, keeps the first XOR-XNOR behind the kit: 8.70 fF of signal
       wiring against 5.22 fF for xor2_1 and xnor2_1, because every gate is a 4.8 um
       poly column between rows that sit on the rails.
     - Floorplan v2 puts the n and p rows next to the well split (hewfet.floorplan), and
       both cells are redrawn on it. Signal wiring fell from 8.858 to 8.008 fF
       (XOR-XNOR) and from 2.760 to 2.445 fF (AOI21). The two-cut gate contacts need a
       1.96 um gap, and the gate columns and straps alone take 3.4 fF of the
       XOR-XNOR's 5.2 fF budget.
     - Rows xor_xnor_signal_wiring (at most 5.2 fF) and aoi21_signal_wiring (at most
       2.0 fF), bench ``python3 -m hewfet.wiring``; both are pending with their measured
       values; doc/notes/floorplan_v2.md.
   * - MF-2
     - high
     - XN falls 1.66 times slower than X at tt (1.48 at ss), because the keeper nFET
       with L = 0.35 um holds xi low until xni has fallen.
     - The redrawn cell has keepers 0.42 um wide (n) and 0.65 um wide (p) with L =
       0.2 um, and XN fall is 1.139 times X fall at tt and 1.104 at ss.
     - Row xor_xn_fall_ratio (bench benches/xor_fall.sp, extracted netlist, inv_1
       drivers, 5 fF, at most 1.25); benches/study/run_cell_figures.py gives the same
       arcs within 0.3 ps.
   * - MF-3
     - high
     - The router found no landing on the XOR-XNOR's B, and X of one XOR-XNOR and A of
       the next sit on different rows.
     - The port plan fixes each pin's edge and row and the router's landing 0.23 um in
       from the edge. Both cells follow it, and X and A of the XOR-XNOR share row
       2.89 um.
     - tests/test_port_plan.py (plan, landings 0.14 um clear, facing landings for every
       pair of slices in both flips, a pin one grid step short, met1 one grid step
       inside the clearance).
   * - MF-4
     - medium
     - 31 connections of the first cells had one cut, and the fet PCell drew two cuts in
       a 1.0 um strip where three fit.
     - The PCell applies licon.5a across the strip. Gate contacts on floorplan v2 stack
       two cuts, and joins to met1 and met2 use mcon and via1 pairs. The only single
       cuts left are the licons of the XOR-XNOR's 0.42 um n straps.
     - tests/test_pcells.py (0.985 um holds two cuts, 0.99 um three); the contact report
       is pending (brief:check:contacts).
   * - MF-5
     - medium
     - On a fresh machine ``make`` stopped with "No module named gdstk", because only CI
       created the venv.
     - The Makefile builds .venv from the pinned versions in pyproject.toml on first
       use; .ci/run installs make and runs ``make test``.
     - ``make`` and ``make test`` in a fresh clone with an empty HOME (doc/budget.md).
   * - FR-1
     - high
     - CELL.wiring_fF holds capacitance between supply nets (2.97 fF in the XOR-XNOR),
       which never switches.
     - hewfet.wiring sums only capacitors that touch a signal net, per net and in total.
       On both first cells its signal total plus its supply-only part equals signoff's
       wiring_fF exactly (11.663 and 4.478 fF).
     - tests/test_wiring.py; the wiring rows.
   * - FR-2
     - high
     - Moving the rows shortens only vertical wiring; the horizontal lanes stay.
     - Inputs enter at the edge next to their first gate. The signal wiring fell only
       from 2.760 to 2.445 fF (AOI21) and from 8.858 to 8.008 fF (XOR-XNOR), because
       the two-cut contacts need a 1.96 um gap and the nets that join the blocks run on
       met1 and met2.
     - Row aoi21_signal_wiring (pending); doc/notes/floorplan_v2.md.
   * - FR-3
     - medium
     - The 0.52 um gap left by difftap.9 and difftap.8 holds no poly contact, and pads
       on neighbouring gates at 0.46 um pitch break poly.2.
     - The gap is 1.96 um: two stacked cuts per gate on pads at two heights 0.165 um
       apart, and 0.185 um from pad to diffusion strap (li.3 corner to corner), which
       the first estimate of 1.85 um left out.
     - ``drc``; our relaxed check on every build.
   * - FR-4
     - medium
     - Source straps wall off the band beside the rail, so an edge pin in that band has
       no way in.
     - Pins sit on the rows of the gap or of the device rows, away from the bands.
       Within 0.53 um of an edge, supply li1 keeps 0.275 um in y from every pin row of
       that edge. A supply node may then sit at an edge whose pins all lie in the gap.
       In the XOR-XNOR this keeps xi and xni off the edge column, and in the AOI21 it
       leaves Y one n strap (2.607 fF of signal wiring became 2.445 fF).
     - tests/test_port_plan.py (a strap one grid step near a pin row, and one at the
       limit).
   * - FR-5
     - medium
     - Building the routed block before the floorplan change proves pins that then move.
     - The floorplan and port plan come first.
     - Order of work.
   * - RB-1
     - high
     - The LEF put the met1 that a cell joins to A, B, X and XN through mcons under OBS.
       The router took that metal for another net's, and TritonRoute stopped at pin
       access (DRT-0073).
     - The LEF writer traces each pin through li1, licon, poly, mcon, met1, via and
       met2, and writes every li1, met1 and met2 shape it reaches into the pin. OBS
       keeps only the metal of internal nets, and two pins joined in the layout stop
       the build.
     - tests/test_lef.py (met1 through an mcon, met2 through a via and li1 through a
       gate land in the pin; an internal net in OBS; a cut that only touches joins
       nothing; no OBS shape of any slice joins a pin); ``lef`` and ``routed``.
   * - RB-2
     - high
     - Gaps of one to three sites between slices broke nwell.2a, rows ending at
       different x left a 0.38 um n-well neck (nwell.1), and a slice beyond a gap lost
       its well tie (nwell.4 and an LVS mismatch). The two-site tap could not fill odd
       gaps (DPL-0002).
     - Fill slices hewfet_fill_1, _2 and _4 carry the rails, the n-well and the
       implants of a logic slice with no devices, and ``filler_placement`` closes
       every gap with them.
     - ``drc``, ``abutment`` and ``lvs`` of each fill slice; ``routed`` on
       flow/csa4_gp (6 rows, 67 fill slices).
   * - RR-1
     - high
     - Landings 0.095 um from the edge put facing pads of two abutting slices 0.07 um
       apart (via1 pads 0.04 um) against the 0.14 um of m1.2, though each pin passes
       on its own.
     - An edge pin's landing is centred on the first vertical met2 track, 0.23 um in
       from the edge, so facing pads clear by 0.17 um.
     - tests/test_port_plan.py (facing landings for every pair of slices in R0 and MY,
       in both bit orientations); ``routed``.
   * - RR-2
     - high
     - Magic regrows nsdm and psdm from the diffusion when it writes GDS from a .mag,
       so abutting .mag slices leave an implant gap and a fill slice has none.
     - The .mag writer records the drawn implant boxes as MASKHINTS_NSDM and
       MASKHINTS_PSDM properties.
     - tests/test_mag.py (Magic's GDS of each .mag against ours, layer by layer, and a
       .mag one shape off that must fail); the .mag configuration run whole in CI.
   * - RR-3
     - medium
     - An mcon landing with a 0.23 by 0.29 um met1 pad (0.067 um2) is under m1.6's
       0.083 um2, and in a pocket that just holds it the router's via1 pad sits
       0.125 um from other metal.
     - A landing is an mcon whose met1 holds a via1 pad (0.32 by 0.26 um) 0.14 um
       clear of other metal.
     - tests/test_port_plan.py (every pin has such a landing; met1 one grid step inside
       the clearance is caught); ``routed``.
   * - RR-4
     - medium
     - The grid's met3 pad under a met4 strap reaches 0.24 um into the row, so a cell's
       met3 at 0.38 um is 0.14 um from it against m3.2's 0.30 um, and a cell's met4
       would short to the straps.
     - Met3 stays 0.54 um inside the top and bottom edges (floorplan.MET3_INSET) and
       row cells draw no met4. The layer table has neither layer yet, so no slice can
       draw them.
     - tests/test_floorplan.py (met3 and met4 are refused); the inset test comes with
       the first slice that draws met3; ``routed``.
   * - CG-1
     - high
     - Three inputs that enter CGEN at one edge cannot all reach two-cut gate pads on
       li1. Each pad fills its height band in the gap, so a third lane must cross a pad
       of the band it runs in.
     - A and B run on li1 to the pads of the first two columns, one in each band. C
       enters on li1 at 1.53 um beside the n row and reaches its pad on met1. The
       chains start 0.50 um from the edge to keep C's pin and landing clear of the n3
       strap and its met1. The second A and B columns join the first on poly bars
       under the n row and over the p row, so they need no pad.
     - tests/test_port_plan.py (landing, second mcon of a drop pin, facing landings);
       ``drc``, ``lvs``, ``abutment`` and ``routed`` with four CGENs in flow/csa4_gp.
   * - CG-2
     - medium
     - CGEN with 0.65 um n and 1.0 um p devices loaded A and B with 10.3 fC per edge,
       1.9 times maj3_1's, and spent 5 to 10% more energy per output edge.
     - Resized to 0.42 um n and 0.65 um p devices. The delay stays about half of
       maj3_1's, the energy falls below it, and A and B draw 7.5 fC. The n straps
       then hold one licon each, and the contact report lists them.
     - doc/notes/cgen.md (benches/study/run_cell_figures.py at e96a81b and 6589fb9).
   * - CG-3
     - medium
     - CGEN's signal wiring is 4.636 fF against 3.307 fF for maj3_1.
     - None yet. The six gate columns cross the 1.96 um gap of the two-cut gate
       contacts, as in the XOR-XNOR and the AOI21 (MF-1).
     - Row cgen_signal_wiring of signoff/hewfet.toml, open in signoff/pending with the
       measured value.
   * - CT-1
     - medium
     - A 0.42 um diffusion strap holds one licon, so a missing cut leaves a device
       terminal open. hewfet_xor_xnor_1 and hewfet_cgen_1 have six such straps each.
     - None for the drawn sizes, because the strap cannot hold a second cut at the
       relaxed licon.2 and licon.5a. reports/contacts.md lists every single-cut joint
       with its reason, and a planted fault shows that ``lvs`` notices a missing one.
     - ``rebuilt`` (reports/contacts.md); tests/test_contacts.py; the fault
       tests/faults/xor_single_contact.patch, which leaves out the licon of the XN n
       strap and must fail ``lvs``.
   * - CT-2
     - low
     - The contact report of hewfet_fill_1 lists its two rail mcons as single cuts,
       which holds only for the slice alone. In a row its rails merge with those of
       its neighbours.
     - None. A one-site rail (0.46 um) holds one mcon at the 0.46 um rail pitch, and
       the report says so.
     - reports/contacts.md.
   * - TS-1
     - high
     - With the x keeper 0.5 um long, the extracted flip-flop stored 1 where D was 0 at
       tt (``logic``, after CLK=0 D=1, CLK=0 D=0, CLK=1 D=0). At the rising edge the
       keeper, still gated by the precharged y, pulled x down before y had discharged
       through MN2, so y stopped at 0.89 V. The 0.5 um keeper had been chosen on the
       schematic with estimated wiring, where y carries less capacitance.
     - The x keeper MN7 was made 1.0 um long, and x then stayed at 1.35 V while y fell.
       The keepers of TS-4 replaced it.
     - ``logic`` at tt and ss on the extracted netlist.
   * - TS-2
     - medium
     - D is a pin where a crossing net of the column drops, and its lane ended at the
       gate pad, 15 nm short of a second mcon beside the landing.
     - The lane runs on to 0.675 um so that a drop holds two mcons.
     - tests/test_port_plan.py (drop pins hold two mcons).
   * - TS-3
     - high
     - The extracted flip-flop needs 302.7 ps of setup for D = 0 at tt (dfxtp_1
       122.6 ps) and a hold of +240.4 ps for D = 0 at ss (dfxtp_1 -75.3 ps). Storing a
       0 waits for y to fall through MN2 and MN3 while the x keeper pulls x down.
     - The keepers of TS-4 took the hold for D = 0 at ss to 116 ps. The setup for D = 0
       stays open with its figures in signoff/pending.
     - Row brief:figure:tspc-timing of signoff/pending; doc/notes/tspc.md.
   * - TS-4
     - high
     - Under local mismatch the x and y keepers raced the stages evaluating against them:
       9 of 20 samples lost a stored value at tt, 8 of 20 at ss.
     - Keepers gated by xb and c, and a clocked qb pull-up.
     - Row tspc_capture_mismatch.
   * - CH-1
     - medium
     - ``reset`` after ``alterparam`` cost 0.7 s for 14 copies of CGEN, as much as the
       3.5 ns transient after it, and a characterisation built that way ran past the
       20 core-minutes of its budget.
     - Sources are set with ``alter @V[pwl]`` before each transient, and the copies
       outside the running group sit at 0 V.
     - doc/budget.md; doc/notes/characterisation.md.
   * - CH-2
     - high
     - Time steps of 20 ps moved fall slews at 0.5 fF by up to 3 ps against 5 ps steps
       (the floor of ``arcs`` is 2 ps), and steps of 100 ps moved slews by up to 50%.
       A far run at 20 ps stopped with 'timestep too small' where a 17 ps ramp followed
       5 ns of flat waveforms.
     - Steps follow the slew and the load group (5 or 10 ps below 0.1 ns of slew, 10 or
       20 ps above). A stopped transient fails the run.
     - ``arcs`` on every cell at both corners; tests/test_characterise.py.
   * - CH-3
     - medium
     - At maj3_1's largest load (156 fF) the CGEN output had not settled 4 ns after
       the ramp, and a longer window for every run would have cost a third more time.
     - The three combinational cells share xor2_1's load axis up to 76.9 fF, which is
       their max_capacitance. A window that ends before every output is within 2% of
       its rail fails the run.
     - tests/test_characterise.py (2.1% from the rail fails, 1.9% passes).
   * - CH-4
     - high
     - The TSPC flip-flop's clock-to-Q at 0.5 fF doubles from a CLK slew of 0.52 ns at
       tt and 0.56 ns at ss.
     - CLK's max_transition is 0.282311 ns, and its tables stop there.
     - The slew study in doc/notes/tspc.md; ``arcs`` on the clock-to-Q tables.
   * - CH-5
     - high
     - The least CLK pulse of the flip-flop grows with the load on Q: 0.15 to 0.38 ns
       with 5 fF at tt, while with 162 fF Q is still moving 1.2 ns after a 1.5 ns pulse.
       Liberty's min_pulse_width has no load axis, and it is measured with 5 fF.
     - None yet.
     - Row brief:figure:tspc-pulse-load of signoff/pending; doc/notes/tspc.md.
   * - CH-6
     - medium
     - At 0.05 ns and 5 fF the worst arc of hewfet_xor_xnor_1 (XN rising as A rises with
       B = 0) is 279.7 ps, 1.56 times the worst of xnor2_1, and A and B each present
       14.6 fF at tt.
     - None in this step. The versus-kit bench of step 10 measures the ratios that the
       specification bounds.
     - benches/study/worst_arc.py on lib/hewfet__tt_025C_1v80.lib; rows
       brief:bench:versus_kit and brief:figure:xor-xnor-arcs of signoff/pending.
   * - CH-7
     - high
     - Falling input edges came 1.5 ns after rising ones, so MUX2I's S to Y rise was
       14% (tt) and 16% (ss) short of a held select.
     - Every edge runs from its state's operating point.
     - Rows mux2i_held_select and cgen_held_carry.
   * - CH-8
     - medium
     - STA is optimistic for XOR-XNOR paths behind a real driver and for the least
       delay through default groups, and no document named the corners left unchecked.
     - The README and doc/notes/characterisation.md state each limit.
     - None, documents only.
   * - MX-1
     - medium
     - In MUX2I each branch pulls down through one select and up through the other, so
       no order of four gate columns serves both rows, and crossing two select columns
       in the 1.96 um gap needs poly or li1 paths that the two-cut pads leave no room for.
     - Five columns, with the p row one column right of the n row: S drives the first
       column on the n row and the last on the p row, joined over met2, and A1, S_N and
       A0 are whole columns. The first two pads are both high, 0.52 um apart, so S_N
       passes under them.
     - ``drc`` and ``lvs`` of hewfet_mux2i_1 in the GDS and .mag runs; the contact report
       (no single cuts); the fault tests/faults/mux2i_swap_s_a0.patch, which ``lvs`` refuses.
   * - MX-2
     - medium
     - The signal wiring of MUX2I is 4.198 fF against 3.279 fF for mux2i_1, and of the
       inverter 0.901 fF against 0.660 fF for inv_1.
     - None in this step. S carries a met2 bus and two via stacks to its second column,
       and every gate column crosses the gap. mux2i_1's figure includes its own select
       inverter (0.964 fF), which our cell leaves to the XOR-XNOR.
     - Rows mux2i_signal_wiring and inv_signal_wiring, in signoff/pending.
   * - MX-3
     - medium
     - With timing groups only from S, timing analysis would miss the select edges that
       move Y through the S_N gates alone, and in the column S and S_N arrive from
       the two outputs of an XOR-XNOR at different times.
     - S_N has timing groups of its own with the tables of S seen from S_N, and no power
       tables, so each edge of the pair is counted once.
     - ``arcs`` on hewfet_mux2i_1, which drives the pair from S_N; tests/test_liberty.py
       and tests/test_characterise.py.
   * - MX-4
     - medium
     - MUX2I has six switching and six quiet events, as many as CGEN, and its two
       corners add 17% to the CPU time of characterisation, which comes to about the 20
       core-minutes of the budget at the machine speed of the earlier runs.
     - The measured time is in doc/budget.md.
     - Characterisation timed under ``taskset -c 0,1``.
   * - SP-1
     - high
     - With a second XOR-XNOR for the sum, the registered bit needs 1083.6 ps at tt and
       1753.9 ps at ss, 12% and 4% slower than the kit's registered full-adder bit.
       The second XOR-XNOR loads C with 16.0 fF through its pass devices.
     - The column makes its sum with the inverter and MUX2I selected by P and P_N
       (904.3 and 1437.5 ps, 6% and 15% faster than the kit's bit), where C drives gates
       only (7.9 fF).
     - benches/study/sum_path.py; doc/notes/sum_path.md.
   * - SP-2
     - high
     - With the mux path the inverter must sit beside the mux, mirrored, so that C_N
       meets A0 on a bridge at 2.89 um, and the sum leaves the mux while A, B and C still
       cross the inverter to CGEN: four nets over one slice on three reserved tracks,
       the case of CR-1.
     - The tiler of the next step counts nets at every joint and takes the surplus net to
       met3, or changes the order of the slices. The port plan in hewfet.floorplan still
       describes the bit with two XOR-XNORs until the tiler's description replaces it.
     - The tiler's unit test of crossing spans, drops and rises, and ``drc`` and ``lvs``
       of the column (next step).
   * - SP-3
     - medium
     - In the bit with a second XOR-XNOR, its pass devices pull the C flip-flop's Q to
       about 1.46 V when P switches, and at the shortest passing period that Q was off
       its rail at one sample while S and CO were right.
     - Removed by the mux path, where C drives gates only.
     - benches/study/sum_path.py (the input flip-flops' Q is checked and reported).
