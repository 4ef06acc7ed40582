Design review
=============

This table keeps the failing cases found in review of the plan and of the specification,
with what we did about each and the test or run that covers it. DR-1 to DR-11 came from
the first review. XR-1 to XR-6 came from a second review that read the plan and the
specification without simulating; we ran the shortest simulation that would show each
case where the part exists. Where the part is not built yet, the rule is written into its
row of signoff/pending and the case waits for it.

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
     - Met2 and above stay 0.38 um inside both edges (floorplan.UPPER_INSET). No slice
       of this release uses met2 yet.
     - tests/test_floorplan.py (met2 inset on every slice, and a met2 shape at 0.375 um
       that must be caught); ``routed`` once the block exists (pending).
   * - DR-3
     - high
     - Characterisation sized for 8 cores takes CI past its time limit on 2 cores.
     - One fixed grid, one model load per cell and corner, budgets for 2 cores.
       Characterisation is not built yet.
     - doc/budget.md, timed on all cores and under ``taskset -c 0,1``; characterisation
       steps are listed in signoff/pending.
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
     - ``routed`` when the block exists (pending, step 3).
   * - DR-6
     - medium
     - The ramp fault moves delay by about 1.3 ps, under the 2 ps floor of ``arcs``.
     - Read which point ``arcs`` compared; our test of the applied edge stands in if it
       misses. Characterisation is not built yet.
     - The [[fault]] entry, with characterisation (pending, step 4).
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
     - Subtract it only where the output rises, and see XR-4. Characterisation is not
       built yet.
     - Hand check of an inverter and of the XOR-XNOR against C V^2 (pending, step 4).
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
     - Retention and hold at ff_100C_1v95 in their own configuration. The flip-flop is
       not built yet.
     - Retention bench (pending, step 2).
   * - DR-11
     - medium
     - Calling the mux data inputs non-unate makes ``liberty`` and ``arcs`` fail on S.
     - S is non-unate with two ``when`` states; A0 and A1 are negative unate. MUX2I is
       not built yet.
     - Unit test of timing_sense against the function (pending, step 6).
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
       edge, with D left at its changed value, for both data values. The bisection is
       not built yet.
     - Row brief:bench:hold of signoff/pending.
   * - XR-3
     - high
     - A retention bench that holds D steady misses the case where D changes after the
       hold time and a floating node charges through one off pFET.
     - Retention for both stored values and both clock levels, with D held and with D
       changed after the hold time; the shortest time is published and decides the
       keeper. The flip-flop is not built yet.
     - Rows brief:cell:hewfet_tspc_dff_1 and brief:bench:retention of signoff/pending.
   * - XR-4
     - high
     - Energy taken from VPWR alone leaves out what the XOR-XNOR draws from its inputs.
     - The case held for the bare core: with 10 fF on X, A delivered 51.8 fJ and VPWR
       -1.7 fJ. With the output inverters the load energy comes from VPWR, but A still
       delivers 27.1 fJ per rising edge. The characteriser must integrate the energy
       of VPWR and of every input source, and subtract C V^2 for each loaded output
       that rises. It is not built yet.
     - doc/notes/xor_input_load.md; rows brief:bench:characterise and
       brief:bench:hand-check-energy of signoff/pending.
   * - XR-5
     - medium
     - Nets that cross a slice in the column find no free met1 track, and the cells must
       be redrawn after they are characterised.
     - Three met1 tracks, 0.51, 0.85 and 4.93 um, are kept free of every cell shape
       (floorplan.RESERVED_TRACKS). They lie over the diffusion rows, because the
       slices run met1 vertically in the channel between the n and p rows. The tiler
       that draws there is not built yet.
     - tests/test_floorplan.py (no met1 in a reserved band on any slice, and a met1
       shape at the band edge); row brief:cell:hewfet_csa4 of signoff/pending.
   * - XR-6
     - high
     - A column bench that changes inputs only while CLK is low and samples soon after
       the edge passes with transparent latches.
     - Inputs change while CLK is high, after the hold time, and S and CO are sampled
       just before the next rising edge and compared with the vector captured at the
       previous edge. The column is not built yet.
     - Row brief:bench:column of signoff/pending.
