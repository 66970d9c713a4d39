# cotune

cotune is a standard-cell library for the SKY130 process, tuned for logic that
sleeps most of the time, and the Python loop that sizes and lays out its cells.
Leakage per held input state is the figure that matters most, and delay,
switching energy and area are traded against it. The cells sit on an own
12-track row (site co12t, 0.46 um by 4.08 um) with met1 rails 0.48 um wide,
hvt pull-ups and separate tap cells.

## 1. Commands

On a fresh machine the library is built with

    make library

and the tests, the build and the sign-off run with

    make check

Both create the Python environment in `.venv` from `pyproject.toml` when it is
missing. `bash .ci/run` is what CI runs: it installs the system packages that
are missing, checks for the tools below and then calls `make check`.

`make test` shares the unit tests over pytest-xdist workers, as many as the
ngspice pool holds. tests/conftest.py points `COTUNE_RUNS` at
build/test-runs/WORKER (gw0, gw1 and so on, or main without workers), so no
two workers share a run folder, and every other file a test writes lies in its
own pytest folder. The tests that read the second-deck survey of the device
map are kept on one worker, which simulates it once.

The following table gives the stage time of the tests in one process at
bb500b5 and in workers at c54cb68, measured on a machine that other jobs
shared (load average 2 to 5), and in clean clones at 45846cc, whose suite
holds the slower tests of growing windows and narrow pull-downs, at 1062b96,
which adds the pin-access tests through OpenROAD and the range corners of the
generator, and at bc91e8a, which adds the tests of the sizing loop. On 8 cores the evaluator's batch test, about 26 s alone,
sets the floor.

| Run | Cores | Workers | Stage time |
|---|---|---|---|
| `pytest -q` at bb500b5, `taskset -c 0,1` | 2 | 1 | 81.0 s, 90.7 s, 90.7 s |
| `pytest -q` at bb500b5 | 8 | 1 | 84.5 s, 82.8 s |
| `make test` at c54cb68, `taskset -c 0,1` | 2 | 2 | 56.2 s, 53.7 s, 55.7 s |
| `make test` at c54cb68 | 8 | 8 | 32.4 s, 31.1 s, 31.7 s |
| `make test` in `.ci/run` at 45846cc, `taskset -c 0,1`, 994 tests | 2 | 2 | 69.6 s |
| `make test` in `.ci/run` at 1062b96, `taskset -c 0,1`, 1256 tests | 2 | 2 | 90.1 s |
| `make test` in `.ci/run` at bc91e8a, `taskset -c 0,1`, 1511 tests | 2 | 2 | 111.0 s |

## 2. Tools

The flow needs the tools in the following table on the path, and `PDK_ROOT`
pointing at a folder that holds `sky130A`.

| Tool | Used for |
|---|---|
| `signoff` | sign-off of the library, and the extraction that is characterised |
| xschem | netlists of the cell schematics |
| Magic, netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| ngspice | simulation |
| OpenROAD | pin access of the row cells |
| Python 3.11 | the `cotune` package (gdstk, matplotlib, numpy, pytest, pytest-xdist) |

Sign-off is the command `signoff`, configured in `signoff/cotune.toml`. Only
its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list `signoff/pending`, which `make check`
prints, and no release is cut while that list holds a row.

## 3. Flow

Each stage is a make target and prints its wall time.

| Target | Writes | Tool |
|---|---|---|
| `devicemap` | build/devicemap/bins.toml and leakage.rst, a rerun of the device leakage map that must agree with tech/bins.toml | ngspice |
| `netlists` | build/spice/CELL.spice from cells/CELL/CELL.sch and sizes.toml, then the static check | xschem, Python |
| `layouts` | build/gds/CELL.gds and build/lef/CELL.lef | gdstk |
| `access` | build/access/N and FS with a pin-access database and the point counts of each, and build/doc/access.rst, and fails when a signal pin has fewer than two access points on a track crossing (`make access-doc` then copies the table to doc/access.rst) | OpenROAD |
| `corners` | build/corners with the all-low corner of each sized cell's ranges and the largest sizing that draws toward the all-high one, passed through `signoff run --only drc,lvs` | gdstk, xschem, `signoff` |
| `extract` | build/extracted/CELL.spice, then the input-pin, static and antenna checks | `signoff extract` |
| `original` | a comparison of the cells without devices with every kit cell | gdstk |
| `kit` | build/kit/CELL.gds and .spice for the kit cells of the comparison, then their extraction | gdstk, `signoff extract` |
| `leakage` | build/leakage/CELL.csv for every drawn cell and kit cell | ngspice |
| `arcs` | build/arcs/CELL.csv for every drawn cell with inputs and their kit cells, the load check, the second-deck check, build/doc/comparison.rst, then co12t_inv_1 rebuilt by the evaluator in build/evaluate and held to them | ngspice, `signoff extract` |
| `bench-evaluate` | nine candidates of co12t_xor2_1 in build/bench-evaluate, and the rate printed | xschem, gdstk, `signoff extract`, ngspice |
| `steps` | build/steps/steps.csv, the worst arcs at each maximum step against 0.1 ps, and fails when the bench's step is not the largest that holds | ngspice |
| `comparison` | doc/comparison.rst from the last leakage and arc runs | Python |
| `sizing` | the sizing loop of section 8 into cells/CELL/sizing.csv and sizes.toml, then doc/sizing.rst and build/doc/sizing_CELL.png (`sizing-run` and `sizing-doc` apart) | xschem, gdstk, `signoff extract`, ngspice, `signoff run`, matplotlib |
| `sizing-smoke` | the loop on four candidates of co12t_xor2_1 without rounds, into build/sizing-smoke | as `sizing` |
| `sizing-check` | nothing, it holds each looped cell's committed sizing, as built by the stages before, to its sizing.csv and to its default rebuilt in build/sizing-check | ngspice, `signoff extract` |
| `views` | copies of the built LEF files into lef/ | make |
| `signoff` | build/signoff/cotune/report.json | `signoff run` |
| `crosscheck` | nothing, it holds the bench rows of the last sign-off run to second simulations | ngspice |
| `routes` | doc/routes.rst, from c4m-flexcell builds in build/routes/gds/ and their DRC | PDKMaster, c4m-flexcell, `signoff run --only drc` |

The static check (`cotune.static`) holds every cell fully static: in every
input state each node must reach exactly one rail through conducting
transistors. It runs on the schematic netlists and again on the extracted
ones. Nets that drive each other's gates (the tie's HI and LO) are decided
only when exactly one assignment of up to 8 such gate nets reproduces itself,
so a latch, which holds two, still fails. The LEF gives every signal pin its
gate area (ANTENNAGATEAREA) and diffusion area (ANTENNADIFFAREA), traced from
the drawn shapes. After extraction the antenna check (`cotune.antenna`) holds
both to the device sizes in Magic's netlist within 1e-4 um2. Sign-off compares
only cells with devices against the kit, so `cotune.original` compares the tap
cell (and later the fill cell) with every cell of sky130_fd_sc_hd and
sky130_fd_sc_hdll on diff, tap, licon1, li1, mcon and met1, with the rail
bands taken out and every position and orientation tried.

The leakage study (`cotune.leakage`) holds every input state of every cell in
a DC operating point on the extracted netlist, at tt and ss, and takes VDD
times the current drawn from VPWR and VPB together. Every ngspice run goes
through `cotune.spice`, which gives each run its own folder under build/runs
(or under `COTUNE_RUNS` when it is set), loads the models once per session and
fails on any figure, line or message it does not expect. Its pool takes its
size from `COTUNE_JOBS`, or else from the number of processors. The study
checks itself in three ways, and any miss stops `make leakage`:

- the terminal currents of every device on VPWR or VPB add up to the reported
  leakage within 1 % in every state,
- the off device of co12t_inv_1's worst state, simulated alone, agrees with
  that state within 5 % at both corners,
- a tenfold gmin or abstol moves no state of any cell by more than 1 %.

Until the characteriser exists, `cotune.arcs` measures every arc of the drawn
cells with inputs and of their kit cells with a transient bench on the
extracted netlists, at tt and ss, in one ngspice session per corner. An arc is
one input switching under a side state in which an output follows it, and it
gives the delay, the output transition, the switching energy and the input
capacitance. The input is a straight ramp of 50 ps from 20 % to 80 %, every
output carries 5 fF, and delays run from 50 % to 50 %. Each edge opens a
window of 2 ns, and the transient runs at a maximum step of 5 ps (section 7).
Each edge is taken in the second input cycle from the DC state, and the third
cycle must agree within 1 %. The energy of an edge is the supply energy of its
window less the DC leakage of the two states it joins, solved in operating
points in the same session with the leakage study's tolerances. The current
that still flows at the window's end is not taken off. It charges node m of
the XOR cells below threshold long after the output has settled, so the
energy grows by about 0.4 % at tt for each doubling of the window
(signoff/pending, arcs:energy_window). `make arcs` stops when the worst arc of
co12t_inv_1 or
co12t_xor2_1 at tt differs by more than 1 % from its second deck in
tests/cases/arcs, written apart from the module, or when the energy of
co12t_inv_1 with 100 fF more load does not grow by that load's C V^2 within
3 %. The comparison then holds co12t_inv_1 to sky130_fd_sc_hd__inv_1 and stops
on a miss: worst-state leakage at most 0.33 times the kit's at tt and at most
the kit's at ss, and the worst-arc delay at most 1.2 times the kit's at both
corners.

doc/leakage.rst describes the study and gives the device leakage map of the
model bins, and doc/comparison.rst sets the central cells against
sky130_fd_sc_hd. The map simulates every model bin that the row can draw with
its device held off, and `python -m cotune.devicemap` rewrites both
doc/leakage.rst and tech/bins.toml from it. The netlister refuses every device
in a bin that tech/bins.toml marks as stopping ngspice. `make devicemap` runs
the map again into build/devicemap and fails when a box or stop mark differs
from the committed table.

Sign-off also runs two benches of the project's own, each a deck in benches/
with its [[spec]] rows in signoff/cotune.toml. `inv_1_dc.sp` sweeps the input
of co12t_inv_1 and gives its switching threshold, noise margins and peak gain,
and `conb_1_dc.sp` loads each output of co12t_conb_1 in both directions.
`make crosscheck` then recomputes every row of both benches at tt from a
simulation written apart from its deck (doc/benches.rst), and fails when one
differs by more than 1 %.

The targets `liberty`, `block` and `gatesim` are not built yet and
stop with a message. The cells drawn so far are listed in `CELLS` in the
Makefile, and every other cell stands on the pending list.

## 4. Folders

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| cotune/ | the Python package |
| tech/ | the rule table `co12t.toml`, the cell table `cells.toml` and the generated model bins `bins.toml` |
| cells/CELL/ | xschem schematic and symbol, and `sizes.toml`, and for the looped cells the hand-sized `default.toml` and the loop's record `sizing.csv` |
| lef/ | committed LEF views and the site, equal to the built ones |
| benches/ | ngspice decks that sign-off runs as [[bench]] entries |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, route table, leakage study, comparison with the kit and DC benches |
| tests/ | pytest tests, with inputs written here in cases/, files taken from elsewhere in fixtures/ and deliberate test bugs in faults/ |
| tools/ | the stage timer |

## 5. Layout

`make routes` builds every cell through PDKMaster with c4m-flexcell and
c4m-pdk-sky130 on a canvas set to the co12t row, has `signoff` run DRC on each
cell that builds, and writes doc/routes.rst with the route each cell took and
the reason. No cell meets the row template that way, so every layout is drawn
by the project's own gdstk generator. The three packages are pinned in the
optional group `routes` of pyproject.toml, which `make routes` installs, and
each is served at the version pinned there.

The XOR, XNOR and comparator cells are channel cells. Their devices sit in
diffusion blocks under shared poly columns, every gate net owns one li1 track
in the channel between the nfet and pfet rows, and each column is contacted on
the track of its gate. The input inverters stand left of the core. The nets
that join the two rows (An, Bn, the output, and GT of co12t_cmp1_1) cross the
channel on met1, and the LEF lists that met1 as an obstruction. The placement
of each cell is a plan in `cotune/layout.py`.

The channel has seven tracks at the met1 pitch, and its first track lies on a
met1 track of the platform (y = 0.17 + 0.34 k), at 0.85 um or 1.19 um,
whichever lies nearer the middle of the room that the devices leave. A sizing
that leaves no met1 track for it is refused with the cell and its sizes named.
The nfets start at 0.28 um and the pfets end at 3.80 um, as near the rails as
the li1 space to the rail allows. A router reaches an li1 pin only through an
mcon from met1, so every signal pin must hold two access points: an mcon
centred where a site centre crosses a met1 track, on the pin's li1, with the
met1 landings of that mcon and of a via1 above it (0.32 um by 0.26 um) at
0.14 um from every met1 shape of the cell. A pin line is stretched along its
track over free site centres until it holds two, and a sizing that cannot get
two is refused. `make access` places every row cell in N and FS orientation
between taps and counts the access points that OpenROAD's pin access finds on
track crossings, and doc/access.rst gives the counts of its last passing run.

The inverter's gate is placed on a site centre, and its input pin is centred
on the first site. The tie co12t_conb_1 is three sites wide, like
sky130_fd_sc_hd__conb_1. Its nfet has the source on the left and its pfet on
the right, so HI runs down the left column to the nfet gate contact and LO up
the right column to the pfet gate contact, and the two pins hold vias on the
outer site centres. Every row number the generators use (site, track pitch,
tracks, rails, wells, device rows and tap diffusion) is read from
tech/co12t.toml, and kit rule values are kept in `cotune/layout.py` and
`cotune/pins.py`.

The size ranges of a sized cell are one box, found together, in which every
sizing draws with two access points on every signal pin. For the channel cells
the box holds every pull-down up to 0.635 um and every pull-up up to 1.27 um,
where the first track sits at 0.85 um, at any length from 0.15 to 0.995 um.
Wider pull-downs need the first track at 1.19 um, which holds pull-ups only to
0.93 um, so they stay out of the box. `make corners` draws the all-low corner
of each sized cell's ranges and the largest sizing that draws on the line to
the all-high corner, and passes both through `signoff run --only drc,lvs` on a
configuration generated in build/corners. For every sized cell today that
largest sizing is the all-high corner itself.

## 6. Evaluator

`python -m cotune.evaluate CELL --set NAME=VALUE ... --folder DIR` builds one
candidate sizing of a cell and measures it. The sizes not given keep their
committed values in cells/CELL/sizes.toml, whose `[range]` table gives each
size name its least and greatest value and the step of the sizing loop, all on
the 0.005 um grid. A value off the 0.005 um grid, outside its range, or in a model
bin that tech/bins.toml marks as stopping ngspice is refused with the cell and
the size named, and so is a sizing that the generator cannot draw or whose LEF
leaves a signal pin with fewer than two access points. A refused candidate is
recorded with the status `refused` and is never simulated. One whose build,
extraction or simulation fails is recorded as `failed`. The candidate is named CELL_cNNN (`--number`), and its sizes,
schematic netlist, layout and LEF are written under DIR, with a generated
sign-off configuration from which `signoff extract` runs. DIR must lie outside
the project or below a subfolder of build/, so no committed file is written.

Every candidate of one call shares one ngspice session per corner, which
holds the leakage states and the arcs with the solver settings of
`make leakage` and `make arcs`. Each figure carries its candidate's name.
When a session stops, each of its candidates runs again in a session of its
own, and only those that fail alone are recorded as failed, with their error.
A candidate whose delay or transition does not fit half its window, or whose
delay measure finds no crossing, runs again alone with the window doubled, up
to four times (32 ns), and figures.csv gives the window of every corner.
The figures (width in sites, worst-arc delay, switching energy, largest input
capacitance, worst-state and mean leakage, at tt and ss) are printed and
written to DIR/figures.csv. With `--reproduce` the committed sizing is held to
the last `make leakage` and `make arcs` within 0.1 %, which `make arcs` does
for co12t_inv_1.

Pull-down widths start at 0.36 um, the least width the generator draws.
`signoff extract` names a pull-down finger of 0.415 um sky130_fd_pr__nfet_01v8,
which has no bin there, so ngspice stops, and it names fingers of 0.36 to
0.41 um special_nfet_01v8 (signoff/pending, sizing:narrow_pull_down). The
netlister therefore refuses every pull-down finger of a width listed in
`misnamed_pull_down` of tech/co12t.toml, in a library cell as in a candidate,
and a folded device is judged per finger. A test extracts co12t_xor2_1 at each
pull-down width from 0.36 to 0.415 um and holds the extracted models to that
list.

`make bench-evaluate` evaluates the committed sizing of co12t_xor2_1 and eight
seeded variations of it, each size moved by up to four grid steps inside its
range, in as many folders as the pool holds pairs of corner sessions. A
variation that the candidate check refuses is drawn again, up to ten draws. The
following table gives its rate, printed and not gated.

| Run | Cores | Folders | Measured | Wall time | Candidates per core-minute | Layout, extraction, simulation |
|---|---|---|---|---|---|---|
| `make bench-evaluate` at fadcb76 | 8 | 4 | 9 of 9 | 56.3 s | 1.20 | 2 %, 6 %, 92 % |
| `python -m cotune.evaluate --bench` at fadcb76, `taskset -c 0,1`, `COTUNE_JOBS=2` | 2 | 1 | 9 of 9 | 248.2 s | 1.09 | 1 %, 3 %, 96 % |
| `make bench-evaluate` at 7659060 | 8 | 4 | 9 of 9 | 16.9 s | 4.00 | 4 %, 11 %, 85 % |
| `python -m cotune.evaluate --bench` at 7659060, `taskset -c 0,1`, `COTUNE_JOBS=2` | 2 | 1 | 9 of 9 | 67.6 s | 4.00 | 2 %, 6 %, 91 % |

The runs at fadcb76 used a 1 ns window at a maximum step of 0.5 ps and an
earlier draw of the variations. The runs at 7659060 use the 2 ns window at
5 ps of section 7.

## 7. Time step

Simulation is most of the evaluator's time, so the arc bench and the evaluator
run at the largest maximum step that holds the worst-arc delay and transition
within 0.2 % and the mean switching energy within 0.5 % of a 0.1 ps step.
`make steps` measures co12t_xor2_1 and co12t_cmp1_1 at tt and ss in the 2 ns
window at maximum steps of 0.5, 1, 2 and 5 ps, takes the steps in order from
the finest, and fails when the largest that holds is not the bench's. The
second decks of `make arcs` keep their own finer step, so a bench step that is
too coarse still shows there. The following table gives the differences from
the 0.1 ps step, from `make steps` at 333ff0a with `COTUNE_JOBS=5` on 8 cores.

| Cell | Corner | Step | Delay | Transition | Energy |
|---|---|---|---|---|---|
| co12t_xor2_1 | tt | 0.5 ps | 0.001 % | 0.005 % | 0.002 % |
| co12t_xor2_1 | tt | 1 ps | 0.003 % | 0.004 % | 0.001 % |
| co12t_xor2_1 | tt | 2 ps | 0.004 % | 0.003 % | 0.004 % |
| co12t_xor2_1 | tt | 5 ps | 0.000 % | 0.009 % | 0.033 % |
| co12t_xor2_1 | ss | 0.5 ps | 0.002 % | 0.005 % | 0.001 % |
| co12t_xor2_1 | ss | 1 ps | 0.002 % | 0.006 % | 0.000 % |
| co12t_xor2_1 | ss | 2 ps | 0.003 % | 0.003 % | 0.000 % |
| co12t_xor2_1 | ss | 5 ps | 0.015 % | 0.003 % | 0.017 % |
| co12t_cmp1_1 | tt | 0.5 ps | 0.005 % | 0.003 % | 0.003 % |
| co12t_cmp1_1 | tt | 1 ps | 0.006 % | 0.003 % | 0.004 % |
| co12t_cmp1_1 | tt | 2 ps | 0.008 % | 0.015 % | 0.009 % |
| co12t_cmp1_1 | tt | 5 ps | 0.029 % | 0.065 % | 0.033 % |
| co12t_cmp1_1 | ss | 0.5 ps | 0.003 % | 0.006 % | 0.002 % |
| co12t_cmp1_1 | ss | 1 ps | 0.005 % | 0.004 % | 0.001 % |
| co12t_cmp1_1 | ss | 2 ps | 0.007 % | 0.005 % | 0.002 % |
| co12t_cmp1_1 | ss | 5 ps | 0.021 % | 0.040 % | 0.022 % |

Every step holds, so the bench runs at 5 ps. Steps above 5 ps were not
measured. The two sessions of each step took 234.6 s at 0.1 ps, 57.6 s at
0.5 ps, 35.0 s at 1 ps, 26.3 s at 2 ps and 19.9 s at 5 ps, each session with
about 8 s of model loading.

## 8. Sizing loop

`make sizing` sizes co12t_xor2_1, co12t_xnor2_1 and co12t_cmp1_1. Each keeps
its hand-sized default in cells/CELL/default.toml, which the loop never
writes, and the `[range]` table of sizes.toml gives every size name its least
and greatest value and its step. The core pull-ups and pull-downs, the input
inverters' devices and the GT block of co12t_cmp1_1 have names of their own,
with widths on a step of 0.025 um and lengths on a step of 0.005 um, pull-up
lengths included. Every sizing inside the ranges draws (section 5).

The loop first rebuilds and measures the default alone and stops if it fails.
It then draws a seeded sample on the steps of the ranges, and goes on in
rounds that move one size name at a time around the Pareto points, eligible
points first by leakage and the others by how far they lie past the bounds.
The first round moves each name by four steps, and a round that leaves the
chosen point where it was halves the move, down to one step. A combination
with a device in a model bin that tech/bins.toml marks as stopping ngspice is
skipped and counted. The seed, the sample, the total count per cell (the
default not counted) and the round size are set in the Makefile. Candidates
run through the evaluator in batches of up to eight, one folder per worker in
build/sizing/CELL/wN, on as many workers as the pool (`COTUNE_JOBS` or the
processors) holds pairs of corner sessions. A candidate whose build,
extraction or simulation fails is recorded with its error and takes no part
in the Pareto set.

The Pareto set (`cotune.pareto`) holds every measured candidate that no other
candidate dominates, that is, matches or beats on all four of worst-arc delay,
mean switching energy, worst-state leakage (all at tt) and width in sites, and
beats on one. A candidate is
eligible when at tt and at ss its worst-arc delay is at most 1.2/1.02 times the
default's and its worst-state leakage at most the default's divided by 1.02.
The chosen point has the least worst-state leakage at tt among the eligible
Pareto points, ties going to less energy and then to fewer sites, and it is
the default when none is eligible. It must pass `signoff run --only drc,lvs`
on a configuration generated in build/sizing/CELL/chosen before the loop
writes it into sizes.toml. A point that fails is recorded as failed and the
next is chosen. cells/CELL/sizing.csv holds every candidate with its origin,
status, Pareto and eligibility flags, figures at tt and ss, sizes and error,
and marks the default and the chosen point. `make sizing-doc` writes
doc/sizing.rst and a plot of leakage against delay for each cell in build/doc.

`make sizing-check`, in CI, holds each looped cell's committed sizing, as the
stages before have built and measured it, within 2 % of every figure that
sizing.csv records for the chosen point, and to its default, rebuilt by the
evaluator in the same run: worst-state leakage at most the default's and
worst-arc delay at most 1.2 times the default's, at tt and at ss.
`make sizing-smoke`, also in CI, runs the loop on four candidates of
co12t_xor2_1 without rounds into build/sizing-smoke. In `.ci/run` on a clean
clone of bc91e8a with `taskset -c 0,1` the smoke run took 105.5 s and the
acceptance check 29.0 s, against the 5 minutes that the plan gives both, and
`make check` took 374.5 s in all.

The following table gives the two sizing runs, both with `COTUNE_JOBS=7` on an
8-core machine and seed 16. The run at 08feea5 took 240 candidates a cell, 64
of them in its sample. Its chosen points still improved in every round when
the count ended it, so the count was raised to 400 with a sample of 32 for the
run at dc09ec8, whose chosen points are committed. Measured counts leave out
the default, and skipped combinations are not counted as tried. The rate
counts the default in and takes the wall time of the cell on all 7 cores.

| Run | Cell | Tried | Measured | Failed | Skipped | Rounds | Wall time | Candidates per core-minute |
|---|---|---|---|---|---|---|---|---|
| 08feea5 | co12t_xor2_1 | 240 | 236 | 4 | 83 | 8 | 16.0 min | 2.15 |
| 08feea5 | co12t_xnor2_1 | 240 | 237 | 3 | 83 | 8 | 15.6 min | 2.21 |
| 08feea5 | co12t_cmp1_1 | 240 | 238 | 2 | 169 | 8 | 26.3 min | 1.31 |
| dc09ec8 | co12t_xor2_1 | 400 | 398 | 2 | 51 | 16 | 19.1 min | 3.01 |
| dc09ec8 | co12t_xnor2_1 | 400 | 399 | 1 | 51 | 16 | 17.6 min | 3.26 |
| dc09ec8 | co12t_cmp1_1 | 400 | 398 | 2 | 83 | 16 | 30.3 min | 1.89 |

The sample is slow to measure, because most of its sizings hold long gates
whose edges need longer windows, and it gave no eligible point in either run.
The following table gives the chosen points of the run at dc09ec8, each
figure with its ratio to the default in parentheses. doc/sizing.rst sets them
against sky130_fd_sc_hd.

| Cell | Chosen | Sites | Leakage tt (pW) | Leakage ss (pW) | Delay tt (ps) | Delay ss (ps) |
|---|---|---|---|---|---|---|
| co12t_xor2_1 | c449 | 9 (8) | 0.4708 (0.06) | 13.02 (0.96) | 268.8 (1.13) | 413.4 (1.16) |
| co12t_xnor2_1 | c446 | 9 (8) | 2.992 (0.32) | 12.02 (0.96) | 235.4 (1.06) | 363.8 (1.03) |
| co12t_cmp1_1 | c479 | 13 (12) | 7.645 (0.56) | 16.59 (0.91) | 280.5 (0.97) | 429.1 (0.90) |
