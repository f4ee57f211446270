# gapass

Compiler of capacitor-less LDO regulators on IHP SG13G2 (1.2 V core CMOS) for the rails beside DLL
delay lines and phase-interpolator banks. Sizes dll-2mA, pibank-5mA, clocktree-10mA; VIN 1.08–1.32 V;
VOUT 0.9 V. The requirements come from the product brief; the specification (every limit, size and
corner) is `spec.yaml`, the design parameters `design.yaml`, what is not yet met or not yet built
`unmet.yaml` (`make unmet` prints it).

## Not done yet

The product brief asks for far more than is built: `spec.yaml: deliverables` names every item
(sizes, leaf cells, views, sign-off, benches, rows, the full runs, topology, tiler, acceptance
items, planted faults) with the make target and the tests that show it built, and marks what is
built. Everything else stands in the one unmet list, `unmet.yaml`: `misses` (binding rows measured
and not met: row, view, scope, worst value, failing count) and `not_built` (item, for which sizes,
why not yet). `make unmet` prints the whole list and fails when it and the deliverables disagree;
CI prints it first and again at its end, just before its last line (the wall time and the core
count). It is empty only when every item is built and every row met. Today only dll-2mA exists, without its LEF, symbol, Verilog-A model or datasheet, without
the transient accelerator, the .noise and delay-line benches, the sweep over N and several of the
planted faults (the list names each).

`tests/test_deliverables.py` fails when an item not built is missing from the list, when a built
item is still on it, when a built item's tests do not exist, or when an item not built already has
its tests; `make test` (the whole suite) fails when a test of a built item did not pass
(`tests/conftest.py`).

Set-up and use, on a fresh machine (the first call of either makes the Python 3.11 venv):

    make          # the default size (dll-2mA): netlist, layout, DRC, LVS, extraction, benches, spec table
    make schematic-check   # before a layout: the spec table on the schematic view alone
    make test     # the tests (builds what they need first)

Needs on PATH: ngspice 45, KLayout 0.30, Magic 8.3, python3.11 (no step runs Netgen); the kit at
`$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk; the Makefile sets PDK=ihp-sg13g2).
`make SIZE=...` picks another size once it has design parameters. CI is `bash .ci/run`.

After `make`, `build/dll-2mA/` holds the GDS, the schematic netlist used for LVS (`.cdl`) and for the
benches (`.spice`), the extracted netlist (`.pex.spice`; its capacitance-only reference
`.conly.spice`), the DRC and LVS reports, every figure in
`figures.json` (CI corners) and `mc_ci_*.json` (CI Monte Carlo), and the spec table in `check.txt` /
`check.json`. `make` with nothing left to do prints that table again.

`make schematic-check` is the pre-layout check of a change of the circuit: the netlist, the benches
at the CI corners and the CI Monte Carlo on the schematic view, and the spec check over that view
alone (`build/dll-2mA/schematic/check.txt` / `check.json`); no layout, DRC, LVS, extraction or
extracted-view bench runs. It holds only the schematic view's entries of the unmet list against
the figures (the others are printed, marked as not checked) and says in its table and verdict that
it checked the schematic view only. It is not the sign-off: `make` checks both views.

## What is built

The dll-2mA regulator (`gapass/ldo.py`, from the leaf cells in `gapass/cells/`, one file each):
20 sg13_lv_pmos pass units; a current-mirror OTA error amplifier with current splitting, a
cascoded pull-down and a PMOS cascode on the x side's mirror output, biased by two diodes below
VIN, so that no EA current moves with VIN (full-swing drive of the pass gate); a
threshold-referenced bias (I ~ Vgs/Rs) with start-up and its own compensation cap, whose current
at 125 C is 0.83 of its 27 C value at typical (`make hand` on b03ec3d, 2026-12-17) where the first
design's beta multiplier rose 1.7-2.5x (2026-12-17, date of the commit that wrote it, 8bc72dd;
figures of the kind `make hand` and `make corners` read); an rhigh divider of identical straight
segments in one common-centroid row with a dummy at each end; cap_cmim output cap, Rz-Cc Miller
compensation, a feed-forward cap across the top of the divider and a PSRR feed-forward cap on the
EA mirror node.

Flow (`Makefile`): schematic netlist (ngspice and CDL) -> layout (`gapass/layout.py`, KLayout Python
over the kit's PCells) -> DRC (kit's full deck, density off) -> LVS (kit's deck, pins and W/L) ->
Magic R+C extraction with coupling capacitance (`gapass/pex.py`: extresist's resistor network joined
with the capacitance-only extraction's capacitors, `gapass/pexjoin.py`) -> benches
(`gapass/bench.py`, decks in `gapass/benches/`, run by `gapass/runner.py`) on the schematic and the
extracted netlist at the CI corners of `spec.yaml` -> CI Monte Carlo (`gapass/mc.py`) -> spec check
(`gapass/check.py`). A failing step stops `make`: the layout when its own checks fail (the router's
drops, the drawn devices against the netlist); the layout check, DRC and LVS on a miss; the
extraction when its join's own checks fail; the benches and the CI Monte Carlo on a deck that fails;
the spec check on a miss the unmet list does not hold, or a binding figure not measured. A figure
that disagrees with its independent second measurement is printed by the bench step and does not
stop `make` (`tests/test_build.py` holds them at the CI corners; `make corners` stops on one).
Dropout is defined in `spec.yaml` (words) and `gapass/measure.py: dropout_from_sweep` (code); the
loop gain's reading in `gapass/loopgain.py`.

Every package named in the product brief is served; none is replaced.

## Layout

`gapass/layout.py` tiles the leaf cells (`gapass/cells/`, one file each, each giving its netlist
and its layout from the same parameters: pass unit and pass array, EA, bias, divider segment and
divider, cap unit, dummy, guard ring) and routes them; `reports/<size>/layout.yaml` holds the
outline, area (a stretch row of the specification), aspect and every block's place.

    [cap units]                       MIM caps, pins down
    ----- top channel -----
    [bias][EA][Rz]                    the row, in its guard rings
    ----- bottom channel -----
    [pass array][divider]             pins up

- Pass array (`cells/pass_array.py`): the N units in a near-square grid (a full grid of one device
  is common-centroid), a ring of tied-off dummies around it (gate and body on VIN, drain = source
  on VOUT: the kit's LVS drops a device whose four terminals are one net), VOUT and VIN straps
  (Metal3) per column and buses (Metal4) sized from Imax at the kit's current density derated to
  125 C (`spec.yaml: current_density`, Black's equation), and the VIN and VOUT ports on the buses.
  The divider senses VOUT at the port by a Metal5 line that carries no load current (Kelvin).
- Divider (`cells/divider.py`): 4 + 4 segments in the order T B B T B T T B (both centroids at the
  centre, and equal second moments), a dummy at each end, the chain wired inside the cell.
- EA, bias and Rz (`cells/ea.py`, `cells/bias.py`, rows by `cells/rows.py`): one row inside a
  substrate ring (p+ tap, VSS) with an N-well ring (n+ tap, VIN) around its PMOS
  (`cells/guard_ring.py`). The input pair common-centroid, one 20/2 finger a unit, EAD1 EA2 EA1
  EA1 EA2 EAD2 (dummies at both ends); the tail's seven 4/1 units around their reference BN1 with a
  dummy at each end; every mirror pair side by side in one orientation (EA3/EA5, EA4/EA6, EA7/EA8,
  EAS1/EAS2, EA7C/EA8C, EAB1/EAB2, BP/BP1). Interdigitating the mirror pairs as well (A B B A) made
  the row 30 um longer and cost 2 deg of extracted no-load phase margin (the figure `make` reads on
  the extracted view; 2026-12-17, date of the commit that wrote it, 236822b), for a gradient error
  far below their random mismatch at a few um apart.
- Satellites drop on Metal5 over the row's Metal3 drops; the pin-to-trunk drops and the trunks are
  the router's. The loop's input, the EA's and the bias's high-impedance nodes, the gate and the
  Miller node run on trunks of their own, 2 um from the next (`layout.SENSITIVE`: each entry has
  the coupling that put it there).
- `make layout-check` (`gapass/layout_check.py`, on the GDS): the substrate and n-well guard rings
  closed around every EA and bias gate, the dummy ring closed around the working pass units and
  their centroid at the array's centre; every strap and cut array of the load path (the layout
  writes them with their current beside the GDS) within the derated limit. Planted faults
  (`FAULT=dummy_gap`, `narrow_strap`, `ring_gap`, `ring_deleted`, `nwell_ring_gap`) make it fail;
  `make` runs it before extraction.
- Extraction (`gapass/pex.py`, `gapass/pexjoin.py`): Magic's extresist resistor network joined with
  its capacitance-only extraction's capacitors, so coupling capacitance is kept (extresist alone
  moved most of it to substrate); the full network is written in a stable order
  (`<top>.pexfull.spice`).
- Reduced view (`gapass/pexreduce.py`): the netlist every extracted bench, the Monte Carlo and the
  spec check run on (`<top>.pex.spice`). From the full network's operating point at typical (no
  load and Imax), nodes of one net that lie within 5 uV of each other and 10 ohm are merged (so the
  load path's straps and vias and the Kelvin sense line keep their resistance, and the gate and
  Miller nets keep theirs above 10 ohm), inner nodes are eliminated exactly (star-mesh, capacitors
  to the neighbours by conductance), and parallel fingers become one instance with m; the module's
  docstring gives each bound's reason and what it moved. dll-2mA: 2366 R, 1331 C and 150 device
  instances in, 585 R, 503 C and 92 out (`make` on 2c19e8f, 2026-12-17). `make corners` compares
  the two (`gapass/pexcompare.py`): every figure at typical and each binding row's figures at its
  worst extracted corner, within a tolerance per figure that the load path at x2 exceeds (dropout
  230x, VOUT 56x, load regulation 10x its tolerance: `tests/test_pexreduce.py`, which also runs
  the comparison itself on the build).

## The whole condition set

    make corners   # every DC/AC bench at all 405 corners of spec.yaml's table, both views;
                   # the transient benches at a few of them
    make mc        # Monte Carlo, 500 runs, at typical and at each binding row's worst corner
    make perf      # where the time goes (the short form, one corner of make corners), then
                   # 20 corners batched against one ngspice process per deck

- `make corners`: the DC/AC benches (`gapass/bench.py: DCAC`) run at all 405 corners, every
  combination of the MOS, RES and CAP sections, temperatures and VIN of `spec.yaml`, on the
  schematic and the extracted view: VOUT at no load and Imax, IQ, load and line regulation, dropout,
  PSRR (worst point from 1 Hz to 100 kHz), loop gain with PM, UGF and gain margin at no load and
  Imax, the damping of Zout, and the second measurements a DC/AC bench gives (IQ from the branch
  currents, load and line regulation from two .op points, dropout by .op bisection, PSRR on an
  octave grid, PM, UGF and gain margin by Tian's method). The transient benches (`TRAN`: load step
  and its VCCS twin, start-up, PSRR sine, ring-down) run only at the few corners where the DC/AC
  data says they are hardest, at most 8 a view (one for each figure of `gapass/corners.py:
  TRANSIENT_AT`): the step undershoot and the second measurements they give (VOUT by start-up and by
  the settled VCCS step, PSRR by the sine, damping by the ring-down) are read there only. Figures
  are data (`build/<size>/corners/figures_<view>.json`: name, value, unit, corner, view); the same
  spec check as `make` runs over everything and prints, per row and view, the worst value, its
  corner, the margin and how many corners fail (`build/<size>/corners/check.txt`). It also writes
  the committed report `reports/<size>/worst_corners.yaml`: CI's corner set in `spec.yaml` must hold
  each binding row's worst corner of it (`tests/test_corners.py`).
- `make mc`: 500 runs with fixed seeds (run k: `setseed 1000+k`, `reset`), the kit's local-mismatch
  sections of MOS, RES and CAP, at typical (every binding row) and at the worst corner of each
  binding row in the committed report (that row's benches), on both views. Per row: mean, sigma,
  min, max, failing runs and mean -/+ 3 sigma against the limit; a row holds when no run fails and
  mean -/+ 3 sigma lies inside (`spec.yaml: monte_carlo`). CI runs 40 runs at typical and at VOUT's
  worst corner. Run `make corners` before `make mc` after a change of the circuit. A corner's runs
  are split into as many processes as there are workers, each run seeded on its own, so run k
  reads the same whatever the split (`tests/test_mc.py`). `make mc` writes the committed report
  `reports/<size>/monte_carlo.yaml` (per view, corner and row: runs, failing runs, worst run, each
  figure's mean, sigma, min and max; the two netlists by sha256), before its verdict;
  `tests/test_mc_report.py` holds it against the build and the unmet list.
- Misses of either go to the one unmet list (`unmet.yaml`, `misses`): row, view, scope (corners or
  Monte Carlo at a corner), worst value, failing count. A miss not listed, or worse than listed,
  fails; so does a listed row that now passes.
- Stretch rows (step undershoot) are measured and printed and never gate.
- Rows of our own (`source: own` in `spec.yaml`; their limits are ours, as the product brief gives
  none, and the tables mark them "(own)"): gain margin >= 10 dB at no load and at Imax (`gm_noload`,
  `gm_imax`, at the same EA-to-pass break as the phase margin), and no closed-loop pole pair damped
  below 0.5 at no load, Imax/2 and Imax (`damping`: the poles of a rational fit of the output
  impedance, `.ac` with an AC current into VOUT in the shared DC/AC circuit, so at every corner and
  in every Monte Carlo run; a fit of the ring-down after a small load step is its second
  measurement, at the CI corners and where Zout is least damped; a pair counts when its swing is at
  least a tenth of the largest |Zout|; `gapass/damping.py` says why fits and not the half-power
  width of the peaks, and why that scale). They are binding and gate like the specification's other
  binding rows.
- Speed: the DC/AC benches share one circuit (`gapass/benches/dcac.sp.j2`), so one ngspice process
  runs all of them at every corner that shares its model libraries, moving temperature (`option
  temp`) and VIN (`alter`) between corners. Sweeps use `nproc` workers (`JOBS=`), one ngspice
  thread each, one run folder per worker, and print a progress line.
- Time, dll-2mA; each figure names its run (the command, and the commit it ran on):
  - `make corners JOBS=8` 9 min 51 s on 8 cores, with the rebuild of netlist, layout, checks, DRC,
    LVS and extraction and the reduced view's comparison (2d7f826, 2026-12-17): every binding row
    holds at all 405 corners on both views; the reduced view's 61 figures at its 8 corners agree
    with the full network's, the closest damping_noload at typical (0.0039 of its 0.01). Before the
    reduced view it took 24.7 min (`make corners` on a clean clone of 7122445, 2026-12-17).
  - `make mc JOBS=8` 19 min 13 s on 8 cores (80c1df2, 2026-12-17; 500 runs at typical and the
    worst corners, 6 on the schematic and 8 on the extracted view): every binding row holds under
    mismatch except damping on the extracted view at ff, res_wcs, -40 C, 1.32 V, 43 of 500 runs
    below 0.5 (worst 0.454), which stands in the unmet list; `reports/dll-2mA/monte_carlo.yaml`.
    Run again after an edit of spec.yaml's deliverables (which rebuilds the netlists), its schematic
    half gave the same figures to the last digit.
  - `make hand` 10 s (2026-12-17, date of the commit that wrote it, 8bc72dd).
  - `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`): 826 s
    (13.8 min), of which the tests 8.1 min (e0fc170, 2026-12-17, while `make perf` ran on the other
    6 cores; one test failed there, since mended: two CI corners' reasons still quoted the
    worst-corner report before its new run). Before this issue's work 2506 s (443248a) and 4989 s
    (f03fcc6). Its last line gives the wall time and the core count of each run; `make test` prints
    its 15 slowest tests (there: the schematic-check spec miss 114 s, the failing-deck case 67 s,
    the reduced view's comparison 55 s).
- `make perf` (`gapass/perf.py`) prints where the time goes, then batched against per deck, and
  writes both with the run's command, commit, date and core count to `build/<size>/perf/perf.json`.
  Its profile runs what `make` runs for its figures (`gapass.bench` at spec.yaml's CI corners,
  every bench; `gapass.mc --ci`) and what `make corners` runs at one corner (typical, the DC/AC
  benches), on both views, into its own folder, with stamps in its own decks only
  (`gapass/stamps.py`): each ngspice process's CPU read from /proc before and after every analysis;
  an ac run's or a transient's own operating point told from its sweep by ngspice's own statistics,
  a dc sweep's by a one-point sweep at its start value run just before it (left out of every
  total).
  `make perf JOBS=6` on e0fc170 (pinned to 6 of 8 cores, a CI run on the other 2), 2026-12-17;
  core-seconds (one ngspice thread a process), wall seconds of each part alone:

  | view | part | processes | parse+load | op | dc | ac | tran | control | py write | py parse | total | wall s |
  |---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
  | schematic | ci bench DC/AC | 8 | 1.7 | 27.0 | 2.7 | 1.5 | 0.0 | 0.4 | 0.1 | 1.1 | 34.4 | 9 |
  | schematic | ci bench transient | 50 | 9.8 | 7.3 | 0.0 | 0.0 | 73.4 | 0.2 | 0.1 | 2.2 | 92.9 | 18 |
  | schematic | ci mc --ci | 2 | 10.3 | 66.4 | 13.4 | 3.2 | 0.0 | 0.8 | 0.1 | 2.5 | 96.7 | 94 |
  | schematic | ci total | 60 | 21.8 | 100.7 | 16.1 | 4.7 | 73.4 | 1.3 | 0.3 | 5.8 | 224.0 | 121 |
  | schematic | corners, one corner | 1 | 0.2 | 2.9 | 0.3 | 0.1 | 0.0 | 0.1 | 0.0 | 0.1 | 3.7 | 4 |
  | extracted | ci bench DC/AC | 8 | 1.6 | 37.8 | 3.7 | 5.1 | 0.0 | 0.3 | 0.2 | 1.7 | 50.4 | 13 |
  | extracted | ci bench transient | 50 | 9.9 | 10.1 | 0.0 | 0.0 | 108.7 | 0.2 | 0.4 | 2.1 | 131.4 | 25 |
  | extracted | ci mc --ci | 2 | 10.3 | 95.1 | 19.2 | 11.3 | 0.0 | 0.8 | 0.1 | 5.9 | 142.7 | 141 |
  | extracted | ci total | 60 | 21.8 | 143.1 | 22.9 | 16.4 | 108.7 | 1.3 | 0.6 | 9.7 | 324.5 | 179 |
  | extracted | corners, one corner | 1 | 0.2 | 4.4 | 0.5 | 0.5 | 0.0 | 0.1 | 0.0 | 0.2 | 5.8 | 7 |

  parse+load: process start, netlist parse and circuit build, and the Monte Carlo `reset`s; op:
  every operating point, each solved from zero with gmin stepping (the .op analyses, and the one
  each dc sweep, ac run and transient solves first); dc, ac, tran: the sweeps after it; control:
  the control lines between analyses and the stamps; py write / py parse: Python writing the decks,
  and reading results into figures (the damping fits among them). The extracted view costs 1.45x
  the schematic over the short form and 1.6x at one corner of `make corners`. That run did not
  compare the profiled figures with the build's own (perf says so: the netlists had been written
  again, to the same bytes, after the build's run); the run on 6b07f8d below found them equal to
  the last digit on both views.
  Before this issue's work (`make perf JOBS=3` on 6b07f8d, the full extracted network, each .ac's
  operating point solved apart, 3 workers on 8 shared cores): short form 447.9 core-seconds on the
  schematic and 2407.6 extracted (5.4x), one corner of `make corners` 7.5 and 39.9 (5.3x);
  operating points and transients were 81 % and 85 % of it. The reduced view
  (`gapass/pexreduce.py`), the operating points shared within a corner and the coarser AC grids
  (`bench.corner_controls`, `bench.GRIDS`; `tests/test_grids.py`) and the ring-down at a 0.5 ns
  step made the difference.
- Batched against per deck, the same run (e0fc170): the DC/AC benches at the table's first 20
  corners, 7 processes against 220, 50.9 / 119.9 core-seconds on the schematic (2.36x; wall 14.5 /
  20.9 s, 1.44x) and 82.4 / 166.4 extracted (2.02x; wall 24.9 / 29.8 s, 1.20x); every figure the
  same both ways within perf's limits (largest 4.4e-3 on a fitted damping figure against 2e-2,
  1.0e-7 on the others against 1e-5). Not the 5x the speed issue asked for: ngspice 45 solves every
  analysis's operating point anew (each op, dc and ac of a .control section is a job of its own;
  with noopiter off an op after an op still took 331 Newton iterations, and `.nodeset` at the
  typical operating point, tried on the typical batch, still fell back to gmin stepping in 13 to 20
  of 29 analyses for no net gain), so both ways pay every operating point; batching saves the
  process start and parse, the operating points an .ac of the same process already solves
  (`bench.corner_controls`, which one process per deck cannot share), and runs the VIN sweeps once
  per temperature. The 7 batches on 6 workers leave workers idle: hence the lower wall ratio.
- Every sweep is a list of units of work, `runner.run_unit(spec, folder)`: a plain function of
  plain data (netlist path, subckt, view, corners, benches; Monte Carlo runs and seed) that writes
  only into its folder and returns plain data (figure records, error lines), mapped by a thread
  pool. A spec read back from JSON or a pickle writes the same deck (`tests/test_perf.py`); no
  other scheduler has run them yet.

## Hand analysis

    make hand      # first-order formulas against simulation: build/<size>/hand.txt and hand.json

`gapass/hand.py` (its docstring holds every equation and the device names of the reference paper,
"Design of Low Voltage Low Dropout Regulator", section CIRCUIT REALIZATION AND SIMULATION RESULTS,
mapped to ours) computes each figure from formulas over the devices' own ngspice `.op` (gm, gds,
Vth, 2 Id/gm, Cgg and overlaps, read per device in the block at the typical corner) and element
values measured alone, and prints it beside an independent simulation: EA gain with and without
current splitting (`.ac` at the EA-to-pass break) and that paper's eq. (1), A_EA0 = 2/(Vov2
lambda9), loop gain, dominant pole, UGF, phase margin and damping (Middlebrook's T and the Zout
bench), dropout at ss and fs 125 C (the dropout bench), IQ by branch at 27 and 125 C, VOUT sigma
(40-run Monte Carlo) and PSRR at 100 kHz.
Each ratio (hand / simulated) has a band of at most a factor 2 with its reason; `make hand` fails
when one leaves it, and `tests/test_hand.py` plants a factor of 2 (and 1/2) in each formula
(`--plant KEY=FACTOR`) and requires the check to catch it. About 10 s on 3 cores (2026-12-17, date
of the commit that wrote it, 8bc72dd); `--inputs hand.json` re-evaluates the formulas without
ngspice.

## Nothing silent

The spec check cannot pass on input it cannot read. It fails with one line (`check: ...`) and a
non-zero exit when given nothing, when a figures or Monte Carlo file is missing, unreadable, not
JSON, empty or holds a record without its fields, when `unmet.yaml` is missing or garbled, when a
Monte Carlo file holds fewer runs than its scope asks (`--mc-scope ci`: `monte_carlo.ci_runs` at its
`ci_corners`; `full`: `monte_carlo.runs` at typical and each binding row's worst corner) or lacks a
figure of its rows in one run, and when a full sweep lacks a corner of the table.
`tests/test_check_inputs.py` runs each of these through `make check` on copies of the build's
figures (no input at all through `python -m gapass.check`, since make always passes some), and
`make schematic-check` on copies of its schematic-view figures: it passes on them with the real
unmet list (whose extracted-view entry it prints as not checked) and fails on a schematic figure
planted past its limit.

A deck that fails stops make with its run folder and the first error line of its ngspice log;
results are written under a temporary name and renamed when whole, so `make` reruns what failed
once the cause is fixed. `spec.yaml` and `design.yaml` are checked before any tool runs (one line
naming file, size and key). Ctrl-C stops every tool a step started. A checkout path with a space is
refused at once. Through make itself (`tests/test_make.py`): DRC stops on a metal spacing cut,
LVS on a gate-to-source short, the layout check on each of its five planted faults (and passes the
nominal layout), the bench step on a failing deck (and `make` then reruns it without `clean`, to
the figures the real design's build holds), and the spec check on a spec miss; `make` with nothing
to do prints the last table, and Ctrl-C during a sweep stops every ngspice. The spec miss is a
design.yaml copy with one divider segment more (VOUT 0.81 V): `make schematic-check` runs its
netlist, the schematic view's benches and CI Monte Carlo and stops at the spec check; `make check`
then merges those figures with the real design's extracted-view figures (copied from
`build/dll-2mA`, not rebuilt) and stops at the spec check too. No layout of that design is drawn,
checked or extracted. No test runs a whole flow of its own: the tests that need the real design's
layout, CDL, LVS verdict, extraction, schematic bench figures and run folders, or its whole build,
read them from `build/dll-2mA`, which `make test` makes first (`tests/mainbuild.py` asks make for
the targets a test reads, so pytest run alone builds those targets and what they need), and a test
that needs a changed design runs only the steps its gate needs. `tests/test_validate.py` runs
`make validate` on a bad design and `make` in a path with a space. The other gates are tested by
calling their modules, not through make: the extraction's own checks and its reduction's refusals
(a failed operating point of the full network leaves no netlist: `tests/test_pex.py`; pins joined,
a node without a voltage, a truncated or garbled .op rawfile: `tests/test_pexreduce.py`), the
reduced view's comparison (each tolerance just past on both sides, one figure of many, a figure
missing on either side; `make pexcompare` stops without the full network, through make), the
divider_long fault on the extracted VOUT row (`tests/test_faults.py`), the CI set against the
worst-corner report (`tests/test_corners.py`), the spec check's rules, Monte Carlo's included
(`tests/test_check_gate.py`), and `make hand`'s bands (`tests/test_hand.py`, through `python -m
gapass.hand`).
