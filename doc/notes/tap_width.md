# Width of the tap slice

hewfet_tap_1 is two sites (0.92 um) wide. The kit's sky130_fd_sc_hd__tapvpwrvgnd_1 ties both wells in one 0.46 um site, so we drew one-site versions of our tap and measured whether any of them meets both our relaxed rules with the edge inset and the kit's rules. The tables below were printed by benches/study/one_site_tap.py on the library of commit 6836713. None does, and we keep the two-site tap.

## Candidates

Each candidate is hewfet_tap_1 on one site of unithddbl. It keeps the frame, the implant islands and every height of the present tap, and ties the substrate to VGND and the n-well to VPWR with two licons per tap. Two licons side by side span 0.53 um with the relaxed licon.2, more than the site holds, so they are stacked in a column with the relaxed licon.2 between them and the 0.12 um of licon.7 at both ends, as in the present tap. Only the width of the tap diffusion changes.

| Slice | Tap diffusion | Drawn by |
|---|---|---|
| hewfet_tap1s_inset | 0.16 um, as wide as the edge inset allows | the study, because the tap PCell draws no tap narrower than 0.27 um |
| hewfet_tap1s_cut | 0.17 um, the width of the licon, as in the kit's tapvpwrvgnd_1 | the study |
| hewfet_tap1s_pcell | 0.27 um, the narrowest column of the tap PCell | the tap PCell |

The second and third candidates ignore the edge inset and show what it costs. Every candidate takes its rail mcons from the frame, which places one on each rail per site.

## Method

- Relaxed rules are measured by `check_in_row` of hewfet.checks.spacing, which places the candidate beside copies of itself, plain and flipped, and in the mirrored bits above and below.
- The edge inset requires every shape other than the li1 rail, wells and implants to stay half its layer's relaxed spacing from the left and right edges. The top and bottom edges are not measured, because the heights are those of hewfet_tap_1.
- The kit's rules come from signoff's drawn group, run once per candidate on a configuration that holds the library and that candidate. Its drc runs the kit's KLayout deck (sky130A_mr.drc) and Magic's full rules on each cell placed in a row, and abutment checks every pair of row cells in every flip. The routed check fails in these runs because no routed block is configured, and it is not used. hewfet_tap_1 passes drc, abutment, LVS and LEF in all three runs.
- A KLayout finding is given with its least edge-pair distance. Magic's markers carry no distance, so Magic's diff/tap.3 takes the difftap.3 distance that KLayout reports in the same run, and Magic's licon.1 on a tap contact is measured with our checker as the width of the overlap of licon and tap.

## Results

| Slice | Candidate | Sites | Tap width (um) | Tap to edge (um) | Licons per tap | Mcons per rail | Contacts as now | Relaxed, in a row | Edge inset | Kit drc | Abutment | LVS, LEF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hewfet_tap_1 | present tap, two sites | 2 | 0.280 | 0.320 | 2 | 2 | yes | pass | pass | pass | pass | pass |
| hewfet_tap1s_inset | tap as wide as the edge inset allows | 1 | 0.160 | 0.150 | 2 | 1 | no | fail | pass | fail | fail | pass |
| hewfet_tap1s_cut | tap as wide as the cut, as in the kit's tapvpwrvgnd_1 | 1 | 0.170 | 0.145 | 2 | 1 | no | fail | fail | pass | pass | pass |
| hewfet_tap1s_pcell | narrowest tap the PCell draws | 1 | 0.270 | 0.095 | 2 | 1 | no | fail | fail | fail | fail | pass |

Every rule that fails, with the least measured value of each:

| Slice | Check | Rule | Count | Measured (um) | Required (um) |
|---|---|---|---|---|---|
| hewfet_tap1s_inset | relaxed, in a row | difftap.1 | 2 | 0.160 | 0.170 |
| hewfet_tap1s_inset | kit drc, Magic | licon.1 | 9 | 0.160 | 0.170 |
| hewfet_tap1s_inset | kit abutment, Magic | licon.1 | 156 | 0.160 | 0.170 |
| hewfet_tap1s_cut | relaxed, in a row | difftap.3 | 4 | 0.290 | 0.300 |
| hewfet_tap1s_cut | edge inset | difftap.3 / 2 (tap) | 1 | 0.145 | 0.150 |
| hewfet_tap1s_pcell | relaxed, in a row | difftap.3 | 4 | 0.190 | 0.300 |
| hewfet_tap1s_pcell | edge inset | difftap.3 / 2 (tap) | 1 | 0.095 | 0.150 |
| hewfet_tap1s_pcell | kit drc, KLayout | difftap.3 | 2 | 0.245 | 0.270 |
| hewfet_tap1s_pcell | kit drc, Magic | diff/tap.3 | 9 | 0.245 | 0.270 |
| hewfet_tap1s_pcell | kit abutment, KLayout | difftap.3 | 14 | 0.190 | 0.270 |
| hewfet_tap1s_pcell | kit abutment, Magic | diff/tap.3 | 61 | 0.190 | 0.270 |

## Why the numbers come out so

| Quantity | Value (um) | Must be | Limit (um) | Met |
|---|---|---|---|---|
| Tap width inside the edge inset (site less relaxed difftap.3) | 0.160 | >= | 0.170 | no |
| Tap width inside the edge inset, against the licon (licon.1) | 0.160 | >= | 0.170 | no |
| Tap of the PCell (licon and relaxed licon.5a on both sides) | 0.270 | <= | 0.160 | no |
| Widest tap 0.27 um from its own copy (site less kit difftap.3) | 0.190 | >= | 0.170 | yes |
| Rail mcon pitch along the rail (ct.1 and ct.2) | 0.360 | <= | 0.230 | no |
| Met1 top over a second rail mcon inside the cell (ct.2, m1.4) | 0.475 | <= | 0.280 | no |
| hewfet_tap1s_inset tap to an open row end (n/psdm.5b) | 0.150 | >= | 0.130 | yes |
| hewfet_tap1s_cut tap to an open row end (n/psdm.5b) | 0.145 | >= | 0.130 | yes |
| hewfet_tap1s_pcell tap to an open row end (n/psdm.5b) | 0.095 | >= | 0.130 | no |

- The edge inset leaves 0.46 - 2 x 0.15 = 0.16 um for the tap. That is 0.01 um below the relaxed difftap.1 and 0.01 um below the licon itself. The cut then hangs 5 nm past the tap on each side, and Magic reads a tap contact 0.16 um wide (licon.1). KLayout's deck finds nothing on this candidate.
- The kit draws its tap no wider than the cut and meets licon.7 with 0.12 um at the ends of the cut only. Our copy of that tap passes every kit rule in drc and abutment. Two such taps in abutting slices are 0.29 um apart, which is 0.01 um short of our relaxed difftap.3 (0.30 um), and each tap is 0.005 um inside the inset. The kit would accept a tap up to 0.19 um wide beside its own copy.
- The tap PCell encloses the cut by the relaxed licon.5a (0.05 um) on both sides, so its narrowest column is 0.27 um and lies 0.095 um from each edge. It fails the kit's difftap.3 against its own copy (0.19 um) and against the diffusion of a logic slice, which stays 0.15 um from the edge (0.245 um). At an open row end, where hewfet_tap_1 also serves as the end cell, it would fail n/psdm.5b too, because the implants stop at the cell edge.
- Rail mcons need a pitch of 0.36 um (ct.1 and ct.2), so one site holds one mcon on each rail, against two in hewfet_tap_1. A second mcon inside the cell, above the rail mcon, needs met1 up to 0.475 um. That is inside the band of the reserved met1 track at 0.51 um, which starts at 0.28 um, and it overlaps the track's own wire.

## Decision

We keep hewfet_tap_1 two sites wide. No one-site tap meets both our relaxed rules with the edge inset and the kit's rules. The closest candidate, drawn like the kit's tap, passes the kit but misses the relaxed difftap.3 by 0.01 um and the inset by 0.005 um, and every one-site tap halves the rail mcons. A one-site tap would need a relaxed difftap.3 of 0.29 um or less between taps and a single rail mcon per tap, and would save 0.46 um at each end of a bit.

## Reproducing

From the repository root, after `make`:

```
.venv/bin/python benches/study/one_site_tap.py
```

The script builds the library into build/study/one_site_tap/ and writes each candidate's GDS, LEF, CDL, Verilog and signoff configuration beside it. It then runs `signoff run CONFIG --only drawn` once per candidate, with the results in build/signoff/hewfet_tap1s_*/, and prints the three tables above. It stops with an error when signoff is missing, when a report cannot be read and when a kit finding has no measured value. A run takes about 70 s.
