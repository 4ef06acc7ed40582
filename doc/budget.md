# CI time budget

CI runs .ci/run, which installs make with apt-get and then runs `make test`. The first target of `make test` creates the Python venv in .venv, after which come the unit tests, a clean rebuild of the views and `signoff run signoff/hewfet.toml`. CI must end within 60 minutes on a 2-core machine. We timed each step once on all 8 cores and once under `taskset -c 0,1`, where `nproc` reports 2. Each figure is the wall-clock time of a single run, taken with `/usr/bin/time -f %e`.

The figures below were measured at commit cb5c877, before the Makefile owned its venv. CI then created the venv itself in build/ci-venv and installed the project into it in editable mode, and the Python targets ran from there. The table will be measured again with the steps of today. So far only the venv step has been timed again, as given under The Makefile venv step below.

On 2 cores the whole of .ci/run ended in 89.11 s at cb5c877, well within the 60 minutes. Characterisation and the routed block are not built yet, so this figure covers only the steps that existed then.

## Figures

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Debian packages (apt-get) | none | none | 5.85 s | 5.49 s |
| Python venv and packages (build/ci-venv) | none | none | 28.38 s | 28.62 s |
| Unit tests | 2 min | 4 min | 14.88 s | 14.11 s |
| Views | 1 min | 1 min | 6.07 s | 7.03 s |
| `signoff extract` of every cell | 2 min | 3 min | not a CI step yet | not a CI step yet |
| Characterisation at tt and ss | 3 min | 10 min | not built yet | not built yet |
| Routed block | 4 min | 8 min | not built yet | not built yet |
| `signoff run` whole, faults included | 20 min | 30 min | 22.05 s | 33.73 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 76.48 s | 89.11 s |

All steps exited with status 0. At cb5c877 the last line of `signoff run`, alone and inside .ci/run, was the same in all four runs:

    SIGNOFF OPEN hewfet (not signed off): 9 passed; open: routed, liberty, arcs, spec; not applicable: lock, goals

After that line, .ci/run prints signoff/pending and exits with status 0.

## Load on the machine

Other work may have been running on the machine at the same time. The steps ran back to back, so the load averages below (from /proc/loadavg just before each step) also include our own previous step.

| Step | Load before, all cores | Load before, 2 cores |
|---|---|---|
| Debian packages | 1.65 1.37 0.82 | 1.82 1.51 0.96 |
| Python venv and packages | 1.62 1.38 0.83 | 1.76 1.50 0.96 |
| Unit tests | 1.48 1.36 0.84 | 1.46 1.45 0.97 |
| Views | 1.37 1.34 0.84 | 1.36 1.43 0.97 |
| `signoff run` | 1.32 1.33 0.84 | 1.33 1.42 0.97 |
| .ci/run | 1.79 1.45 0.90 | 1.55 1.48 1.01 |

## The Makefile venv step

We timed `make .venv/installed` in two fresh clones of 5d1e514 that carried the Makefile and pyproject.toml with the venv step, before these were committed. HOME was an empty folder, so pip had no cache. Both runs ended with status 0 on 2026-12-19 between 22:25 and 22:27 UTC, on the same machine.

| Step | Measured on all cores (8) | Measured on 2 cores | Load before, all cores | Load before, 2 cores |
|---|---|---|---|---|
| Python venv and packages (`make .venv/installed`) | 21.53 s | 20.17 s | 2.81 1.95 1.03 | 3.12 2.09 1.10 |

Unlike the build/ci-venv step, this one does not install the project itself.

## Whole CI with floorplan v2

At commit 4eca521 (both cells on floorplan v2, the Makefile venv, 816 unit tests) we ran .ci/run once in each of two fresh clones with an empty HOME, on 2026-12-19 between 23:00 and 23:05 UTC. Other work was running on the machine, and we did not read the load. Only the whole run and the unit tests were timed; the unit-test figure is pytest's own, read from the CI log.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests | 2 min | 4 min | 27.85 s | 27.39 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 95.61 s | 103.52 s |

Both runs ended with `SIGNOFF OPEN hewfet (not signed off): 10 passed; open: routed, liberty, arcs, spec; not applicable: goals` and exit status 0. Unit tests took about twice as long as at cb5c877. In one later run of `pytest --durations=8` the build of a project copy took 11.2 s and the relaxed check of the slices in a row 9.1 s.

## Routed block and .mag sign-off

At commit bf84b4b `make test` also places and routes flow/csa4_gp and runs sign-off a second time on the .mag views. We ran .ci/run once in each of two fresh clones with an empty HOME on 2026-12-19 between 23:33 and 23:40 UTC, the second under `taskset -c 0,1`, and then timed the block step alone in the second clone, between 23:41 and 23:43 UTC. The block step is the OpenROAD script and the KLayout stream; `make block` also remakes the views first, which the Views row covers. OpenROAD runs two threads on either machine (`set_thread_count 2`), so the two figures of the block step are close.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure) | 2 min | 4 min | 32.38 s | 29.60 s |
| Routed block, OpenROAD | | | 9.70 s | 9.39 s |
| Routed block, KLayout stream | | | 0.40 s | 0.34 s |
| Routed block, both | 4 min | 8 min | 10.10 s | 9.73 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 156.05 s | 190.07 s |

Of the OpenROAD time, detailed routing took 9.06 s on all cores and 8.93 s on 2 cores; every other step took 0.1 s or less. The load before each whole run was 2.00 and 2.28 (one-minute average), with other work on the machine, and 0.16 and 0.36 before the two block runs. Both CI runs ended with `SIGNOFF OPEN hewfet-gds (not signed off): 11 passed; open: liberty, arcs, spec; not applicable: goals` and the same line for hewfet-mag, and exit status 0.

The block step alone, in a clone where `make test` has run:

    /usr/bin/time -f %e openroad -exit -no_init -no_splash flow/csa4_gp/place_route.tcl
    /usr/bin/time -f %e .venv/bin/python flow/csa4_gp/stream.py
    /usr/bin/time -f %e taskset -c 0,1 openroad -exit -no_init -no_splash flow/csa4_gp/place_route.tcl
    /usr/bin/time -f %e taskset -c 0,1 .venv/bin/python flow/csa4_gp/stream.py

## CGEN and the contact report

At commit b0620a4 the library has hewfet_cgen_1, `make` also writes the contact report, the block holds four CGENs and the faults are two. We ran .ci/run once in each of two fresh clones with an empty HOME on 2026-12-20 between 00:26 and 00:36 UTC, the second under `taskset -c 0,1`. Each whole run was timed with the shell's `time` (real), and the other figures are read from the CI log. Other work was running on the machine, and we did not read the load.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure, 1170 tests) | 2 min | 4 min | 40.96 s | 44.27 s |
| Routed block, detailed routing | | | 5.95 s | 6.87 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 151.88 s | 196.27 s |

Both runs ended with `SIGNOFF OPEN hewfet-gds (not signed off): 11 passed; open: liberty, arcs, spec; not applicable: goals`, the same line for hewfet-mag, and exit status 0.

## The flip-flop

At commit caa4774 the library has hewfet_tspc_dff_1, the block holds eight of them, sign-off runs the retention bench at ff_100C_1v95, and the unit tests run the retention and timing benches on real ngspice (1424 tests). We ran .ci/run once in each of two fresh clones with an empty HOME on 2026-12-20 between 02:46 and 02:54 UTC, one after the other, the second under `taskset -c 0,1`. Each whole run was timed with `/usr/bin/time -f %e`, and the other figures are read from the CI log. The one-minute load before the runs was 1.96 and 3.14, with other work on the machine.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure, 1424 tests) | 2 min | 4 min | 89.11 s | 118.24 s |
| Routed block, detailed routing | | | 6.31 s | 5.52 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 200.44 s | 259.53 s |

Both runs ended with `SIGNOFF OPEN hewfet-gds (not signed off): 11 passed; open: liberty, arcs, spec; not applicable: goals`, the same line for hewfet-mag, and exit status 0. Earlier runs, where the real ngspice runs of each bench ran one after another, took 135.73 s for the unit tests on all cores (at 2047af5) and 132.93 s on 2 cores (at bed6721), over the 2 min budget on 8 cores. The tests now start the runs of each bench together.

## Characterisation

From commit 2abba9d `make` characterises every cell at tt and ss, and sign-off runs `liberty`, `arcs`, `logic` and the ramp fault. We ran .ci/run in fresh clones with an empty HOME on 2026-12-20, once on all cores at 2abba9d (04:14 to 04:20 UTC) and once under `taskset -c 0,1` at 5ab4005 (04:22 to 04:39 UTC), which differs from 2abba9d only in comments and imports. The whole runs were timed with `/usr/bin/time -f %e`, and the other figures are read from the CI log.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure, 1641 tests) | 2 min | 4 min | 104.31 s | 122.80 s |
| Characterisation at tt and ss (wall) | 3 min | 10 min | 133.1 s | 656.5 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 388.64 s | 1004.96 s |

Both runs ended with `SIGNOFF OPEN hewfet-gds (not signed off): 13 passed; open: spec; not applicable: goals`, then `SIGNOFF PARTIAL hewfet-mag` for the drawn checks on the .mag views, and exit status 0. In the whole sign-off run `faults` took 74 s on all cores, most of it the ramp fault's characterisation of hewfet_aoi21_1 at tt.

On 2 cores characterisation ran past its 10 min budget, because the pool started as many ngspice processes as `os.cpu_count()` reports (8) on the two cores that taskset allows. The pool now takes the cores that the process may use (`os.sched_getaffinity`). We timed characterisation alone with that change, in the clone of the 2-core run above with its extracted netlists, once under `taskset -c 0,1` and once on all cores:

| Run | Wall | CPU (user and system) | Budget |
|---|---|---|---|
| `taskset -c 0,1`, 2 processes | 460.68 s | 903.8 s (15.1 core-minutes) | 10 min, 20 core-minutes |
| all cores, 8 processes | 152.84 s | 1023.9 s (17.1 core-minutes) | 3 min, 20 core-minutes |

The longest single process is hewfet_cgen_1 at one corner, about 2 min on an idle core. The CPU time is about 10% higher on all cores, where eight processes share the machine.

With the change, .ci/run in a fresh clone of fa95636 under `taskset -c 0,1` (empty HOME, 2026-12-20 04:51 to 05:05 UTC) took 822.79 s in all and exited 0, with the same two sign-off lines as above.

| Step | Budget on 2 cores | Measured on 2 cores |
|---|---|---|
| Unit tests (pytest's own figure, 1641 tests) | 4 min | 137.26 s |
| Characterisation at tt and ss (wall) | 10 min | 472.5 s |
| `faults` inside the whole sign-off run | | 103 s |
| Total (.ci/run in a fresh clone) | 56 min | 822.79 s |

## MUX2I, the inverter and the sum-path study

From commit e1201fc the library has hewfet_mux2i_1 and hewfet_inv_1, both characterised at tt and ss, and sign-off runs four faults. We timed characterisation alone under `taskset -c 0,1` in the working copy of e1201fc on 2026-12-20 between 08:20 and 08:40 UTC, with nothing else running on the machine, and the sum-path study under `taskset -c 0,1` at the same commit between 08:45 and 08:55 UTC.

| Run | Wall | CPU (user and system) | Budget |
|---|---|---|---|
| Characterisation at tt and ss, 2 processes | 1139.62 s | 2254.6 s (37.6 core-minutes) | 10 min, 20 core-minutes |
| Sum-path study, six runs, 2 processes (`--all --jobs 2`) | 561.77 s | 966.7 s | not a CI step |

On this day the machine ran at about half the speed of the earlier sessions. The jobs of the four earlier cells, which are unchanged, took about twice their CPU time at fa95636 (1853.7 s summed against 903.8 s, and hewfet_cgen_1 263 s at tt against about 2 min), and a run of the same characterisation at 08:02, while unit tests ran on the other cores, gave 1075 s. MUX2I took 188.7 s at tt and 205.9 s at ss, 17% of the summed job time, and the inverter 24.1 s. Scaled by the same factor, the whole characterisation would be about 18.5 core-minutes and 560 s on 2 cores at the speed of fa95636, just inside the budget of DR-3. MUX2I has six switching and six quiet events like CGEN, and it is the second longest combinational job after CGEN (design review MX-4).

We ran .ci/run in a fresh clone of 7b1421e with an empty HOME on all cores, between 08:59 and 09:16 UTC, with a one-minute load of 0.23 before it. It took 987.53 s and exited 0, with `SIGNOFF OPEN hewfet-gds (not signed off): 13 passed; open: spec; not applicable: goals` and `SIGNOFF PARTIAL hewfet-mag` for the drawn checks on the .mag views. Figures other than the whole run are read from the CI log.

| Step | Budget on 8 cores | Measured on all cores (8) |
|---|---|---|
| Unit tests (pytest's own figure, 1967 tests) | 2 min | 237.12 s |
| Characterisation at tt and ss (wall) | 3 min | 419.6 s |
| `faults` inside the whole sign-off run (four faults) | | 172 s |
| Total (.ci/run in a fresh clone) | 32 min | 987.53 s |

Under `taskset -c 0,1`, .ci/run in a fresh clone of ab1b831 (the same code as 7b1421e, with the budget and design review text changed) and an empty HOME, between 09:19 and 09:50 UTC with a one-minute load of 0.43 before it, took 1874.71 s and exited 0 with the same two sign-off lines.

| Step | Budget on 2 cores | Measured on 2 cores |
|---|---|---|
| Unit tests (pytest's own figure, 1967 tests) | 4 min | 271.20 s |
| Characterisation at tt and ss (wall) | 10 min | 1204.3 s |
| `faults` inside the whole sign-off run | | 177 s |
| Total (.ci/run in a fresh clone) | 56 min | 1874.71 s |

The unit tests and characterisation both ran past their budgets on this slow day, on 8 cores and on 2, and the whole CI stayed within 60 minutes on 2 cores. pytest runs in one process, and the slowest test (the setup bisection of the flip-flop against a scan) took 66 s of it in a run of `pytest --durations=25`.

## The flip-flop's second design and its capture bench

From commit 2d3098d the flip-flop is the second design and sign-off runs its capture bench under local mismatch, 20 samples at each of the two corners, inside `spec`. We ran .ci/run in a fresh clone of fcd7851 with an empty HOME on all cores, on 2026-12-20 between 23:05 and 23:21 UTC with a one-minute load of 0.16 before it, and in a fresh clone of fee611d (the same code, with the ngspice batch run shared by the two flip-flop benches) under `taskset -c 0,1` between 23:21 and 00:00 UTC with a load of 0.01 before it. From 23:22 to 23:45 UTC, during the unit tests and the first 16 minutes of the characterisation of the second run, a capture study of our own ran six ngspice processes on cores 2 to 7, so its characterisation figure is high. Both runs exited 0 with `SIGNOFF OPEN hewfet-gds (not signed off): 13 passed; open: spec; not applicable: goals` and `SIGNOFF PARTIAL hewfet-mag`. Figures other than the whole run are read from the CI log.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure, 2099 tests) | 2 min | 4 min | 242.70 s | 357.27 s |
| Characterisation at tt and ss (wall) | 3 min | 10 min | 443.8 s | 1416.9 s |
| `spec` inside the whole sign-off run (with the capture bench) | | | 77 s | 224 s |
| `faults` inside the whole sign-off run | | | 125 s | 177 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 981.41 s | 2307.95 s |

The flip-flop's jobs took 918.7 s on all cores and 802.3 s on 2 cores, summed over both corners. Run alone with three workers and nothing else on the machine, the second design takes a tenth more than the first (doc/notes/tspc.md). The whole CI stayed within 60 minutes on 2 cores.

## Characterisation from held states

From commit cf46d5e every input edge of the combinational cells has a transient of its own, which starts from the operating point of its held state, and sign-off runs the held-state bench of the mux and CGEN inside `spec`. We ran .ci/run in a fresh clone of fa62f83 (cf46d5e with the ramp fault's patch made to fit) with an empty HOME under `taskset -c 0,1`, on 2026-12-21 between 02:16 and 02:46 UTC, with nothing else of ours simulating on cores 0 and 1. For 75 s near the start of the run, tests of ours ran on other cores. It exited 0 with `SIGNOFF OPEN hewfet-gds (not signed off): 13 passed; open: spec; not applicable: goals` and `SIGNOFF PARTIAL hewfet-mag`. The figures other than the whole run are read from the CI log. The all-core column is from a fresh clone of 80f3e2f (fa62f83 with a shared reader of sign-off's environment for three benches, and the first form of this section) with an empty HOME on 2026-12-21 between 02:48 and 03:04 UTC, which exited 0 with the same two last lines.

| Step | Budget on 8 cores | Budget on 2 cores | Measured on all cores (8) | Measured on 2 cores |
|---|---|---|---|---|
| Unit tests (pytest's own figure, 2202 tests at fa62f83 and 2210 at 80f3e2f) | 2 min | 4 min | 237.84 s | 297.94 s |
| Characterisation at tt and ss (wall) | 3 min | 10 min | 416.2 s | 992.9 s |
| `arcs` inside the whole sign-off run | | | 30 s | 113 s |
| `spec` inside the whole sign-off run (with both held-state benches) | | | 68 s | 198 s |
| `faults` inside the whole sign-off run | | | 101 s | 153 s |
| Total (.ci/run in a fresh clone) | 32 min | 56 min | 905.71 s | 1762.83 s |

On 2 cores the characterisation jobs summed to 1985.1 s, of which the flip-flop took 624.6 s. On all cores the jobs summed to 2939.6 s. The one-edge transients cost about 6% more ngspice time than the two-edge ones for the mux alone (174.9 s against 165.3 s for one deck at tt on one core), once each transient's plot is destroyed after its waves are written. The whole CI stayed within 60 minutes on 2 cores.

## Commands

The runs at cb5c877 were made on 2026-12-19 between 20:20 and 20:26 UTC, as root, on an Intel Xeon at 2.00 GHz with 8 cores. The commands below give the same steps as they are today, with the venv made by the Makefile. REPO is the project's repository and DIR a new folder, whose parent folder holds a copy of shared/ so that `signoff lock` has the lock to compare with.

Steps 0 to 4 on all cores, in one clean clone:

    git clone REPO DIR && cd DIR
    export DEBIAN_FRONTEND=noninteractive HOME=$(mktemp -d)
    /usr/bin/time -f %e bash -c "apt-get update -qq && apt-get install -y -qq --no-install-recommends make"
    /usr/bin/time -f %e make .venv/installed
    /usr/bin/time -f %e make unit
    /usr/bin/time -f %e make clean all
    /usr/bin/time -f %e signoff run signoff/hewfet.toml

The whole CI on all cores, in a fresh clone:

    git clone REPO DIR && cd DIR
    HOME=$(mktemp -d) /usr/bin/time -f %e bash .ci/run

Steps 0 to 4 on 2 cores, in another clean clone:

    git clone REPO DIR && cd DIR
    export DEBIAN_FRONTEND=noninteractive HOME=$(mktemp -d)
    /usr/bin/time -f %e taskset -c 0,1 bash -c "apt-get update -qq && apt-get install -y -qq --no-install-recommends make"
    /usr/bin/time -f %e taskset -c 0,1 make .venv/installed
    /usr/bin/time -f %e taskset -c 0,1 make unit
    /usr/bin/time -f %e taskset -c 0,1 make clean all
    /usr/bin/time -f %e taskset -c 0,1 signoff run signoff/hewfet.toml

The whole CI on 2 cores, in a fresh clone:

    git clone REPO DIR && cd DIR
    HOME=$(mktemp -d) /usr/bin/time -f %e taskset -c 0,1 bash .ci/run

Characterisation alone, after `make views` and `signoff extract signoff/hewfet.toml hewfet_xor_xnor_1 hewfet_cgen_1 hewfet_aoi21_1 hewfet_mux2i_1 hewfet_inv_1 hewfet_tspc_dff_1`:

    /usr/bin/time -f "%e s wall %U s user %S s sys" taskset -c 0,1 .venv/bin/python -m hewfet.characterise --build build

The sum-path study on 2 cores, after `make views` and `signoff extract` of the cells in doc/notes/sum_path.md:

    /usr/bin/time -f "%e s wall %U s user %S s sys" taskset -c 0,1 .venv/bin/python benches/study/sum_path.py --all --jobs 2
