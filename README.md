# aspen-bounce

aspen-bounce characterises the IHP SG13G2 IO pads (sg13g2_io) in ngspice and writes Liberty
that OpenSTA and Yosys read. The kit's CDL is converted into one ngspice netlist
(netlist/sg13g2_io.sp), deck templates under aspen_bounce/decks/ sweep each arc over the kit's
table grids, and the writer puts the measured tables into a library whose header is read from
the kit's shipped sg13g2_io Liberty of the same corner. Every number in the tables comes from our
own ngspice runs. The design is described in the project's architecture document, and
doc/design_review.rst tracks each finding of its design review.

This release covers the kit's ten signal pads at eight corners: the typical corner (mos_tt,
vdd 1.2 V, vddio 3.3 V, 25 C), the kit's slow and fast corners, its 1.5 V core set and the skewed
mos_sf and mos_fs (see Corners). Each cell has every arc kind of its kind, pin capacitance,
pg_pin groups and, on the receiving pads, noise_immunity_low and _high tables. A switching-noise
study reports the ground bounce and the delay pushout of N outputs per package. What is not built
yet, or is left out of a library, is listed in signoff/pending.

| cell | drive | arcs | pad capacitance | noise tables | disable pull |
|---|---|---|---|---|---|
| sg13g2_IOPadIn | | pad to p2c | input pad | on p2c | |
| sg13g2_IOPadOut4mA | 4 mA | c2p to pad | | | |
| sg13g2_IOPadOut16mA | 16 mA | c2p to pad | | | |
| sg13g2_IOPadOut30mA | 30 mA | c2p to pad | | | |
| sg13g2_IOPadTriOut4mA | 4 mA | c2p to pad, enable, disable | driver off | | 0.65 mA |
| sg13g2_IOPadTriOut16mA | 16 mA | c2p to pad, enable, disable | driver off | | 1 mA |
| sg13g2_IOPadTriOut30mA | 30 mA | c2p to pad, enable, disable | driver off | | 1 mA |
| sg13g2_IOPadInOut4mA | 4 mA | c2p to pad, enable, disable, pad to p2c | driver off | on p2c | 0.65 mA |
| sg13g2_IOPadInOut16mA | 16 mA | c2p to pad, enable, disable, pad to p2c | driver off | on p2c | 1 mA |
| sg13g2_IOPadInOut30mA | 30 mA | c2p to pad, enable, disable, pad to p2c | driver off | on p2c | 1 mA |

Every pin carries related_power_pin and related_ground_pin (iovdd and iovss on the pad, vdd and
vss on the core pins), and the three-state pads `three_state : "c2p_en'"`, as in the kit's own
Liberty.

## Setting up

Two commands, from the repository's root on a machine with the chip image:

    make          # the default cell list at typ: build/lib/typ/aspen_bounce_typ.lib
    make test     # the unit tests

Both create a virtual environment in .venv and install the package with pip on first use. They
need `PDK_ROOT` set to the folder that holds ihp-sg13g2. Every Python package that
pyproject.toml names (numpy, scipy, scikit-learn, threadpoolctl, jinja2, liberty-parser, matplotlib,
pytest)
is served by PyPI here, so none was replaced. We pin numpy, scipy, scikit-learn and threadpoolctl
to exact versions because they decide which points the noise sampler picks, and with them the
committed noise tables. The CPU decided too, until the sampler took deviations within 1e-9 of each
other as ties: a fit symmetric in log width gave an AVX2 and an AVX-512 machine different points.
tests/test_fit.py runs the same on both (with `NPY_DISABLE_CPU_FEATURES=X86_V4
OPENBLAS_CORETYPE=Haswell` for the AVX2 code paths).

Other targets: `make sample` builds the CI sample (IOPadIn, TriOut16mA and InOut30mA) into
build/sample/typ, `make qa` checks it against direct ngspice runs of decks written apart from
the characteriser's (see below), `make netlist`
converts the kit CDL again into build/netlist/sg13g2_io.sp and its group form (see below),
`make CORNERS="typ slow fast typ_1p5 slow_1p35 fast_1p65 sf fs"` builds every corner (see Corners), and
`WORKERS=N` sets the number of ngspice processes (default: the cores this process may use). `make bench` builds the CI sample at typ from an empty cache
into build/bench and prints its wall and CPU time, the busy share of the workers and what the
noise tables cost (`BENCH_CELLS=config/cells.txt` for all ten cells). It is a benchmark, and
no test depends on its figures.

A SIGTERM or Ctrl-C stops a build or `make qa` with its workers and their ngspice runs. Runs
that finished are in the cache, so the next build takes them from there.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's .spiceinit and OSDI models |
| OpenSTA (`sta`), Yosys | reading the written Liberty (sign-off), and the timed path and readers rows of `make qa` |
| `signoff` | the project's sign-off: `signoff run signoff/aspen_bounce.toml` |

`signoff` judges the library against fresh ngspice runs of the same netlist. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending. CI (.ci/run) runs the tests, builds the CI sample, runs signoff
whole and prints signoff/pending. `make qa` covers what signoff does not simulate for these
pads, and CI runs it before signoff. CI runs in two lanes that share the machine's cores, each
part after the one it needs: the CI sample, `make qa` and its signoff run in one, and the tests,
the studies' samples and the corners with their QA and signoff run in the other. Every part
leaves a core idle at times (the tests, OpenSTA and Yosys, the fits and plots), and the other
lane takes it. The second lane runs at niceness 10, because the first is one chain whose parts
wait on each other and it ran 360 s alone at the end of an earlier run. Each line of a lane's
output starts with the lane's name, and a lane stops at its first failure.

CI also builds the slow, fast, fast_1p65 and sf corners for IOPadIn and TriOut16mA only
(config/ci_corners.txt). `make corners-sample` writes them into build/corners/CORNER with two
options of the
characteriser that a release build never uses. `--grid reduced` starts each arc from the first,
middle and last point of each of the kit's indices (3x3 instead of 7x6), and the receiver's added
slews and the refinement rounds then work as on the full grid, so an interval whose midpoint
misses is still split. `--no-noise` leaves out the noise_immunity searches and tables. These
libraries are judged by a second configuration, `signoff run signoff/aspen_bounce_corners.toml`,
which holds the committed samples in liberty/CORNER equal to the build. The full corner
libraries come from `make CORNERS="..."`.

On the reduced grid the refinement also checks the centre of every grid cell against the mean of
its four corners and splits both axes where it misses, because signoff's arcs check takes a cell's
centre too and the reduced grid's cells are large. The pad-to-p2c arc keeps the kit's full grid,
because the receiver's delay changes sign along the slew index. From three points a side its cell
centres missed, and the refinement grew the table past the kit's own grid (12 slews by 16 loads at
slow and 15 by 17 at sf), so that `make corners-sample` at a8353fa ran 2,606 arc points on the
four CI corners. With the kit grid and the receiver's added loads it runs 1,336 (make corners-sample
at dbe39d6), and the receiver's table ends at 10 to 13 slews by 8 or 9 loads. The full grids check no
centres, since the kit's indices interpolate within 1.1% between points apart from the receiver's
sign change, which its added slews cover. CI runs the kit-median, three-state logic and core gate rows of make qa on the corner libraries
as well (see Corners).

## Outputs

| file | contents |
|---|---|
| build/lib/CORNER/aspen_bounce_CORNER.lib | the library of one corner |
| build/lib/CORNER/cells/CELL.json, CELL.lib | measured values in SI units, and the cell group |
| build/lib/CORNER/checks/CELL.json | final grids and the worst between-point error per table, and each noise table's floor and sampled points |
| build/lib/CORNER/templates.json | the noise_lut_template groups that the header adds to the kit's templates |
| build/lib/CORNER/misses.json | arcs left out of the library because a between-point check missed |
| build/lib/CORNER/runs.json | what the build ran: arc decks, and the noise searches with their pulses and model loads |
| build/qa/typ/summary.md, entries.json | the own QA of the CI sample: worst entry per check, and every compared entry |
| build/qa/typ/kit_errors.csv | every written delay and slew entry against the kit's table at the same point |
| build/report/qa_typ.md, qa_*_typ.png | a copy of the QA summary with the run that made it, and histograms of the kit and unseen-point errors |
| reports/qa_typ.md | the committed copy of that summary for the whole typ library (`QA_LIB=build/lib/typ/aspen_bounce_typ.lib`) |
| build/report/ssn.md, ssn_CELL_typ.png | the switching-noise study: figures per cell, package and N, the equation 1.3 fits and the second computations, with a plot per driver cell |
| build/ssn/ssn_typ.json | every figure of the study, its fits and its checks |
| reports/ssn_typ.md | the committed copy of the study's report |
| build/report/quiet.md, quiet_*_typ.png | the quiet-driver feed-through: threshold curves per cell, side and package, immune widths and the value check |
| build/quiet/quiet_typ.json | every threshold, search and level of the quiet-driver curves, and the value check |
| reports/quiet_typ.md | the committed copy of the quiet-driver report |
| build/report/skew.md, skew_SET_typ.png | the skew sweep of two groups: both curves against dT per package set, the best skew beside equation 3.5's predictions, the one-group figures and the bench checks |
| build/skew/skew_typ.json | every run of the skew sweep, its picks, predictions and checks |
| reports/skew_typ.md | the committed copy of the skew report |
| build/report/damping.md, damping_*_typ.png | the damping-resistor trade study: per package, rd, the chosen s, delays, bounce and droop at N = 2 and their reductions, the resistor's area, the coarse grid, the noise against N, the undamped trade-off and the value checks, with three plots |
| build/damping/damping_typ.json | every figure of the damping study, its searches and its checks |
| reports/damping_typ.md, reports/damping_*_typ.png | the committed copy of the damping report and its plots |
| build/cache/KEY.json | ngspice results, keyed on the deck, its models, .spiceinit, OSDI files and `ngspice -v` |
| liberty/typ/*.lib | committed sample of the CI build, held equal to it by signoff's rebuilt check |
| build/corners/CORNER/aspen_bounce_CORNER.lib | the CI corners, slow, fast, fast_1p65 and sf, on the reduced grid without noise tables |
| liberty/CORNER/*.lib | committed samples of the CI corners, held equal to them in the same way |
| build/qa/lib/CORNER/summary.md, reports/qa_CORNER.md | the QA rows of make qa-full on each corner's whole library, and its committed copy |

## Method in brief

Each arc point is one transient holding both input edges: a straight ramp whose 10-90% time is
the table's slew index, a settle time, the opposite ramp and a second settle. Delays run from
50% of the input swing to 50% of the output swing, and transitions are 10-90% of the output
swing. Core pins swing 0 to vdd and the pad 0 to vddio. A point fails when the output has not
settled within 2% of its rail before the next edge, when a crossing is missing or out of order,
or when ngspice reports any error. No value is ever defaulted.

ngspice falls back from Newton to gmin stepping, then source stepping, then a transient
operating point, and warns of each fallback that fails. Such a warning stops a run only when no
later fallback prints its completion. ngspice's spice3 source stepping (option srcsteps above 1)
prints none, so a deck that sets it and needs it fails.

Grids start from the kit's table indices. The pad-to-p2c arc gains slews at 0.36 ns and 0.9 ns,
because the receiver switches well below the pad's 50% point and its rise delay changes sign
between 0.48 and 1.2 ns. It also gains loads at 0.001 and 0.006 pF below the kit's least load of
0.024 pF, because p2c usually drives one or a few core gates (sg13g2_buf_1's A pin is 0.0021 to
0.0026 pF at the kit's corners) and the receiver's rise delay is not linear in load there. Read
from the kit's loads alone, OpenSTA's extrapolation overstated the rise delay into one gate by up
to 10.7 ps (IOPadIn at slow and 1.0 ns). The noise tables keep the kit's loads. After the grid is
simulated, the midpoint of every interval is
simulated along both axes. Where linear interpolation misses ngspice there by more than half of
the arc bound (5% or 2 ps, whichever is larger), the interval is split. This repeats for up to
three rounds, and a last round only checks. An arc whose worst midpoint still misses the full
bound is left out of the library and named in misses.json.

Pin capacitance is the charge delivered by a ramp source (0.1 ns 10-90%) over the swing,
averaged over the rising and falling ramp. Every other input is held low meanwhile, so the pad
of a three-state or bidirectional cell is measured with c2p_en low and its driver off.

The three-state arcs follow Liberty's edges: the enable tables are Z to 1 (cell_rise) and Z to 0
(cell_fall), the disable tables 0 to Z (cell_rise) and 1 to Z (cell_fall). Each point takes one
transient per edge.

| arc | bench |
|---|---|
| three_state_enable (positive_unate) | c2p held at the level of the edge; the pad held at the other rail through a 1 Ohm switch that opens as the c2p_en ramp starts; 50% of c2p_en to 50% of the pad, 10-90% transition |
| three_state_disable (negative_unate) | the pad held near its rail by a pull to the other rail of vddio over the cell's pull current (3.3 kOhm at typ for 1 mA); c2p_en falls; delay from c2p_en at 50% to the driver's channel current at 10% of its held value, transition from 90% to 10% of that current |
| pad to p2c of the InOut pads | as IOPadIn, with c2p_en and c2p held low |

The disable delay ends on the driver's own current (PSP103's ids of the pad's output NMOS or
PMOS), so neither the pull's RC nor the pad's own capacitance enters. The 4 mA clamps hold two
devices in parallel on each side, and the bench sums both. A point fails when the held current
differs from the pull current by more than half, when the pad does not start within 10% of vddio
of its rail, or when the current has not fallen below 10% by the end of the window. The window
is 3 ns after the c2p_en edge, and 8 ns at slow and slow_1p35 (config/corners.toml,
disable_window_ns), where InOut30mA's current was still at 0.72 mA of its 0.98 mA after 3 ns.

The pull is 1 mA on the 16 and 30 mA drivers and 0.65 mA on the 4 mA ones. At 1 mA a 4 mA driver
held the pad 0.339 V off its 3.0 V rail at slow, past the 10% limit. A much smaller pull leaves
too little drain-source voltage: the gate's edge couples onto a light pad and cuts the channel
current early, so at fast the 1 to Z delay at 0.25 mA was 24% shorter at 1 pF than at 10 pF.
At 0.65 mA the pad sits 8.7% of vddio off its rail at slow, and TriOut4mA's disable delays move
by at most 1.25% over 1 to 10 pF at any of the eight corners (probe runs at slews of 0.02, 0.33
and 2.5 ns and loads of 1, 2, 4 and 10 pF). With their 1 mA pull the 16 and 30 mA drivers sit
only 0.7% to 1.3% of vddio off the rail at fast and fast_1p65, and there their disable delays
move by up to 3.9% and 4.4% over the same loads (TriOut16mA, 1 to Z). That is a listed miss of
the test that holds the move to 2%, and a row of signoff/pending.

For the switching-noise study the converter also writes a group form of the netlist
(netlist/sg13g2_io_group.sp). Every subcircuit in it takes a parameter mult (default 1), passes it
to the blocks below, multiplies the m of each MOS, rppd and antenna diode by it and divides each
ptap1 and ntap1 r by it, so one Out30mA with mult=4 into 40 pF has the delay and transition of one
pad into 10 pF at the CPU cost of one pad. We need a parameter of our own because ngspice 45
refuses m= on the converted pad subcircuits, and the kit's dpantenna, which has no m, is replaced
by dpantenna_group with m on its diode areas.

## Noise immunity

The receiving pads (IOPadIn, and the InOut pads with c2p_en and c2p low) carry noise_immunity_low
and noise_immunity_high tables in their pad-to-p2c timing group. Each table runs over
input_noise_width (the base of a triangular pulse on the pad) and total_output_net_capacitance
(the p2c load), with a noise_lut_template of our own for each table shape. A value is the pulse
height at which p2c first crosses 50% of vdd: a positive pulse from 0 V for noise_immunity_low,
a negative one from vddio for noise_immunity_high. p2c must rest at its rail before the pulse
and be back there 4 ns after it.

Every search (one width floor, or the height at one width and load) runs in one ngspice process.
The process loads the pad and its load once (aspen_bounce/decks/immunity.sp.j2), and each
pulse is a step sent to it in ngspice's pipe mode (`ngspice -p`): the step alters the PWL source
to its own triangle, runs the transient and prints the measures
(aspen_bounce/decks/immunity_step.j2). We chose pipe mode over a `.control` loop because the
search stays in Python (aspen_bounce/bisect.py), where the next height depends on the last
answer, and over the shared library because ngspice stays a process of its own: the wall-clock
guard, a crash and a stop kill it without taking the worker down, and its output is the same
log text the batch runs are read from. A step is cached under the key of the loaded circuit and
the step's text together, so a search whose steps are all cached starts no ngspice at all, and a
step that fails fails its search. The same pulse run as the third step of one session and as
the first of another prints the same values (tests/test_immunity.py).

A table is built in three steps (aspen_bounce/immunity.py, bisect.py, fit.py):

1. Floor. Full-swing pulses find the narrowest width that flips p2c at the largest load, by
   halving the interval in log width between 0.05 ns and 20 ns down to 1%. One full-swing pulse
   at that width then checks the smallest load, and if it holds there, that load's floor is
   searched from that width up. The table starts at the larger floor, and the cell's comment
   states it. Narrower pulses don't flip p2c at every load even at the full swing.
2. Points. A search starts at a guess and steps out from it on the side its first pulse points
   to, by a spread that doubles until the bracket holds a crossing, up to 0 V and the full
   swing. It stops at 5 mV, and a search that needs more than 12 halvings, or finds no crossing
   up to the full swing, is an error. The four starting widths at the smallest load run as a
   chain from the floor up, each guessed at the last result with a spread of 5% (at least
   20 mV), the first at the full swing. The largest load's four start from the smallest load's
   result at the same width with a 20 mV spread. Later points start from the fit's prediction
   with a spread of twice its deviation.
3. Sampling and fit. The candidates are 12 widths, geometric from the floor to 20 ns, at each
   of the kit's p2c loads. After the starting points a Gaussian process (RBF plus white noise
   over log width and load, fixed seed, one BLAS thread) is fitted, and each round takes the
   candidate of largest predicted deviation and then a second, chosen with the first held at its
   predicted value, until the deviation is below 5 mV or 16 points are taken. The table is read
   off the fit. Its widths start as 8 geometric widths, and an interval is split while linear
   interpolation at its middle misses the fit by more than a quarter of the 5%-or-20-mV bound.

The first receiving cell of the list is searched as above. Every later one uses the first
one's table of the same side for its guesses, because the receiver is the same circuit: its
floor search starts at that floor, and each point starts at the first table's result at that
point (spread 5 mV) or its fit (twice the deviation), shifted by the median difference of the
points measured so far. A cell whose receiver differs pays for wider brackets, never with a
wrong height.

Searches run on the same workers as the arc sweeps. The runner hands out no more tasks than it
has workers, and the next task goes to the flow (an arc's grid and its refinement rounds, or a
noise table) that has come furthest along, so that long chains finish early.

| table (typ, `make bench BENCH_CELLS=config/cells.txt WORKERS=5` at 9d2cc6d) | floor | points | pulses | largest deviation | table |
|---|---|---|---|---|---|
| IOPadIn noise_immunity_low | 0.0749 ns | 16 (limit) | 149 | 16.9 mV | 17 x 6 |
| InOut30mA noise_immunity_low | 0.0749 ns | 16 (limit) | 44 | 15.3 mV | 17 x 6 |
| IOPadIn noise_immunity_high | 4.27 ns | 8 (target) | 64 | 1.1 mV | 8 x 6 |
| InOut30mA noise_immunity_high | 4.27 ns | 8 (target) | 19 | 1.2 mV | 8 x 6 |

That run took 276 pulses for the 48 points in 56 searches, the floors included, and simulated
271 of them (5.65 a point), against 592 one-pulse decks before. make sample writes the same
tables, because a search depends only on its own results and the first cell's table, not on the
order in which the workers finish. The high side sits near the full swing (3.26 to
3.30 V at the floor, 3.01 V at 20 ns), because p2c falls only once the pad is below the
receiver's switching point near 0.59 V.

## Switching noise

`make ssn` runs the study of simultaneous switching noise at typ (`python -m aspen_bounce.studies.ssn`,
settings in config/ssn.toml) and writes build/report/ssn.md. It covers the plain outputs at 4, 16
and 30 mA, the three-state outputs at 4, 16 and 30 mA and InOut30mA, in PGA1, PGA2 and DIP.
`make ssn-sample` runs the CI sample,
Out30mA in PGA2 at N = 1, 2 and 4 with every check, into build/report/sample. CI runs it after
`make qa`, and any check that misses makes it exit non-zero.

The bench (aspen_bounce/decks/ssn.sp.j2, aspen_bounce/studies/ssn/bench.py) places N output pads of one cell on
one die iovss and one die iovdd node. Each die rail, vdd and vss included, reaches the board
through its own package connection of config/packages.toml, a series R and L with C from the die
node to board ground, and each pad drives its own signal path of the same set into 10 pF. c2p
comes from a source stacked on die vss that swings to die vdd, as a core driver on the same die
would drive it, and times are taken at its 50% point between the die rails. One transient holds
both edges: c2p rises at 1 ns and falls 80 ns later, and the run ends 80 ns after that. The step
is at most 5 ps, so the shortest free ring (0.36 ns in PGA2) gets 70 steps a period, and the
waves are written on a 10 ps grid. Against a 2 ps bound, 5 ps moved Out30mA's figures in PGA2 at
N = 4 by 0.07% at most and its board delays by 0.1 ps at half the CPU, and every run of the study
holds that point to it again (below). A 10 ps bound stopped the bench on ideal supplies with
"Timestep too small" at the falling edge. The gap is set by DIP at N = 32, where the iovdd connection
rings with the 320 pF of board load near 9 ns and was still 2.6% of vddio off rest 40 ns after
the rising edge.

The N drivers of a group are one instance of the group netlist with mult = N and their path
scaled to R/N, L/N, N C and N times the load. The study holds this against N explicit copies of
the plain netlist (N = 8 in `make ssn`, N = 4 in CI), within 1% on the bounce, the peak return
current and the ringing period.

| setting (config/ssn.toml) | value |
|---|---|
| board load | 10 pF a pad |
| iovdd and iovss connections shared by the group | 1, the thesis's worst case |
| core decoupling between die vdd and vss | 30 nF in series with 0.3 Ohm |

Each pad ties its vss to its iovss through its substrate taps, so die vss follows the bounce and
its package connection is a second return. Without core decoupling die vdd stays put while vss
rises, so the decoupling is part of the bench, and it rings with the vdd and vss inductors. We
sized it in probe runs of this bench with Out30mA at N = 32: 10 nF with 1 Ohm let die vdd minus
vss move 178 mV in PGA1, against the 120 mV that a run may move, while 30 nF with 0.3 Ohm held
it to 67 mV in PGA1 and 68 mV in DIP and settled within the gap. With the 14 nH of the DIP vdd
and vss inductors the loop's damping ratio is about 0.2.

A run fails when die vdd minus vss moves by more than 10% of vdd, or when a die rail or the board
node is more than 2% of its swing (vddio for the pad rails and the board node, vdd for the core
rails) off rest before an edge or at the end. Its figures are read from the waves in Python:

| figure | definition |
|---|---|
| bounce | peak of die iovss against board ground after the falling c2p edge |
| droop | peak of vddio minus die iovdd after the rising edge |
| It | peak of the current in the iovss and vss package inductors together, with the iovss share at that peak |
| T | the 10% to 50% rise of It over 0.4, the time a straight ramp from zero to the peak takes at the slope of its leading edge; the 50% point is It's first rise through it and the 10% point its last rise before that |
| ringing period | the mean spacing of up to four rising crossings of die iovss through a level that follows slower drift, within four periods of the slowest mode in view once It has fallen back to half its peak; none where the ring is under 2% of the bounce or completes no period |
| mode | the mode whose period the ringing period lies within 15% of: the die node (the highest impedance peak at die iovss of a small-signal run of the same bench, outputs held low), another peak of that run (slower or faster), or the package LC mode (equation 3.3's quasi-period); otherwise not identified |

The weak drivers' return current climbs a slow plateau after its leading edge, with ripple on it.
A 90% point then lies anywhere along the plateau (Out4mA in PGA2 read 0.30 ns at N = 23 and
2.67 ns at N = 27 from the 10% to 90% rise), so T is taken on the leading edge, where a 1% change
of the crest moves it by about 1% (tests/test_ssn.py, a plateau shaped like those runs).

The ring is read once the forced part is over, because the bounce can show a small bump before the
current starts and a forced hump while it rises. The window is four periods of the slowest mode in
view, the longest of the set's quasi-period and the small-signal run's peaks, because with many 16
and 30 mA drivers the free ring is a slow mode (near 7 ns in DIP at N = 32, where the quasi-period
is 1.2 ns). The level is the wave's mean over one period of that mode around each sample, so that
a ring riding on slow drift still crosses it. Reading against the run's end level instead gave
22.5 ns for Out4mA in PGA2 at N = 2, whose ring dies within a few nanoseconds while its midline
creeps back to rest. A crossing counts once the wave has been 2% of the bounce under the level and
comes as far over it, so that ripple on a slow ring adds none, and a ring under that amplitude, or
one that swings once and has died by its next crest, gives no period. The report says so in place
of a number and names the mode of every period it gives. Where the die node and a slower mode ring
with similar size (the 16 and 30 mA drivers at N = 16 to 27 in the study at typ), the crossings fall
between the two periods and the report marks the period as not identified.

Equation 1.3 of the thesis is fitted per cell and package together with equation 1.1 on the
measured It (aspen_bounce/fit.py, scipy's least_squares on relative errors, Vin = vddio, L the
package's), so k, Vt and T are each determined with a standard error, and the report gives the
residual at every N. The droop is fitted with the same form on the supply current, as a
description only, because equation 1.3 is written for the ground side. After the counts of the
study, up to three more N a curve are run where a leave-one-out refit misses most, so the picks
go to where the model is wrong rather than to N = 31, where the propagated error is largest.
Beside the fit stand the measured T and the DC saturation current of one driver's output NMOS
(pad at vddio, c2p low), without a pass mark.

Each figure that signoff does not simulate is computed a second time at one point, Out30mA in
PGA2:

| check | second computation | bound |
|---|---|---|
| bounce, It and T at N = 4 | aspen_bounce/decks/ssn_check_pga2_n4.sp, four explicit copies written apart from the template, whose measures select the falling c2p edge; its bounce must be positive and peak after that edge | 5% |
| return charge at N = 4 | the integral of It over the falling edge against N vddio (board load plus path capacitance) plus the charge of the same edge with the pads left open | 20% |
| ringing period at N = 4 | the impedance peak at die iovss of a small-signal run with the outputs held low | 15% |
| group form | N explicit copies | 1% |
| the step bound at N = 4 | the same bench with the step bounded at 2 ps: bounce, It, T and period, and both board delays | 1%, 1 ps |

The deck written apart states its bench in .param lines, and the study refuses to compare when
they differ from config/ssn.toml. The report puts the quasi-period of equation 3.3 with each
package's own L and C beside the measured periods, without a pass mark.

### Pushout

The pushout of an output is its delay from c2p (50% between the die rails) to its board node (50%
of vddio) in the package bench, less the delay of one driver of the same cell through the same
signal path and load on ideal supplies (aspen_bounce/studies/ssn/pushout.py). The library's c2p-to-pad delay,
plus the signal path's delay, plus the pushout is then the delay at the board, and N = 1 has a
pushout of its own. The switching output is one driver of the group, read from the study's runs.
The quiet output is one more driver of the cell on the same die rails, with the study's core
decoupling in place. It is launched at offsets spread over one ringing period of the group's
bounce by count (8 in `make ssn`, 4 in CI), or over one period of the die node's impedance peak
where the group has no free ring, with its edge in the same direction as the group's
and in the opposite one, in short runs that start from the DC state and end when the cell's pad
has settled (its characterisation settle time after the quiet edge, with the step bounded at 5 ps).
A run whose quiet output is not back within 2% of its rail by then, which happens with large
groups in PGA1 and DIP, is made once more with the study's 80 ns gap as its tail, and one that has
still not settled fails the study. The report gives, for each direction, the largest pushout in size over both of the
quiet output's edges and every offset, with its sign, edge and offset, and the glitch while the
quiet output is held low and held high: the largest excursion of the quiet output's board node
toward the other rail (above 0 V while held low, below vddio while held high), which is what a
ring oscillator readout sees on a pad that does not toggle. The overshoot beyond the rail is not
reported.

The study also sets its bench as the design review's case 3 deck (one Out30mA in DIP, no core
decoupling, the step bounded at that deck's 2 ps) and must give that deck's +69 ps rising and
+44 ps falling within 5 ps. Run at the study's 5 ps, the falling edge read +49.0 ps in a make ssn-sample, 0.02 ps past the
bound, against +48.7 ps at 2 ps. At Out30mA in
PGA2 with N = 4, decks written apart from the template (aspen_bounce/decks/pushout_check_*.sp)
give the switching and the quiet output's delays with the package and on ideal supplies, and the
study's pushouts must agree within 10% or 5 ps, whichever is larger.

The library is characterised on ideal supplies, so to time an output pad in its package with N
outputs of its cell switching together, the switching output's pushout of that package and N is
added to the pad's c2p-to-pad arc. We write it as an SDF file for the design's own netlist, with an
INCREMENT entry on c2p to pad for every instance of each cell of the study:

```
python -m aspen_bounce.studies.ssn.sdf --study build/ssn/ssn_typ.json --package PGA2 --count 4 \
    --verilog chip.v --out build/report/pushout_PGA2_4.sdf
```

`make pushout-sdf PUSHOUT_VERILOG=chip.v` runs the same command (PUSHOUT_PACKAGE and PUSHOUT_COUNT
default to PGA2 and 4), and `make ssn` runs it on the one-pad path sta/pushout_path.v. The netlist
must be structural Verilog, as a synthesis or place-and-route tool writes it: one top module,
modules below it to any depth, and cell instances connected by port name. Parameters, behavioural
code, connections by position and anything else the writer can't read stop it with the file and line.
The writer also stops when the netlist holds no instance of a studied cell, while a studied cell
that the netlist doesn't use is only named in the file's header comments, next to the study run
that made the values and the cells covered. Cells outside the study, such as the input pads, get no
entry.

The file gives each pushout in ns (TIMESCALE 1ns), rise before fall, names the design after the top
module and divides instance paths with / (DIVIDER /). Every character of an instance name outside
letters, digits and _ is escaped, so the escaped Verilog instance `\ring/c ` holding `\out[0] ` is
written `ring\/c/out\[0\]`. OpenSTA 3.1.0 finds these names with a plain read_sdf after
link_design:

```tcl
read_spef chip.spef
set_load 4 [get_ports pad*]
report_checks
read_sdf build/report/pushout_PGA2_4.sdf
report_checks
```

INCREMENT adds the pushout to the delay that the arc holds when the file is read. OpenSTA 3.1.0
then keeps the sum as an annotated delay, so the file must be read after the parasitics,
transitions and loads are set and after a report has computed the arc delays (the first
report_checks above). Read straight after link_design, the arc has no delay yet and becomes the
pushout alone. A load or transition changed after read_sdf no longer moves the arc, and reading
the file a second time adds the pushout again.

sta/pushout_path.tcl times one TriOut16mA pad (sta/pushout_path.v) at 0.2 ns on c2p, at 8 pF and
then 4 pF, reads the file, and times it again at 4 pF and then 8 pF. tests/test_pushout_sdf.py runs
it with a pushout of 69 ps rise and 44 ps fall written in the test and gave these delays from c2p
to pad:

| load on pad | edge | without the SDF (ns) | with the SDF (ns) |
|---|---|---|---|
| 4 pF, set before read_sdf | rise | 1.840103 | 1.909103 |
| 4 pF, set before read_sdf | fall | 1.575894 | 1.619894 |
| 8 pF, set after read_sdf | rise | 2.287531 | 1.909103 |
| 8 pF, set after read_sdf | fall | 1.974217 | 1.619894 |

At 4 pF the difference is exactly the pushout. At 8 pF the arc keeps the 4 pF delay plus the
pushout. test_sta_adds_the_pushout_at_a_load_set_after_the_sdf asks for the pushout at the later
load and misses with OpenSTA 3.1.0. The test lists that case as a miss, so CI passes while it
misses and fails once it passes, and signoff/pending carries it as a row.

### Skewing

`make skew` runs the skew study of the thesis's chapter 3 at typ (`python -m aspen_bounce.studies.skew`,
the [skew] table of config/ssn.toml) and writes build/report/skew.md with a plot a package set.
`make skew-sample` runs PGA2 at four skews with both bench checks into build/report/sample, and CI
runs it after the switching-noise sample.

Eight Out30mA drivers sit on the switching-noise bench as two group instances of four (mult = 4),
each with its own c2p source on the die rails and its own scaled signal path and load. The second
group falls dT after the first. Only the falling edge is simulated: each run starts from the DC
state with the outputs high, launches the first group at 1 ns and ends 20 ns after the latest
launch (25.13 ns, about 9 s of CPU). Every peak that the sweep reads lies within 6 ns of the launch.
dT takes 16 values from 0 to 4 ns, then every 0.1 ns multiple within one coarse step either side
of the coarse best skew. The sets are PGA1, PGA2, DIP and the thesis's own network (1 mOhm, 5 nH,
1 pF), which is the package set named thesis in config/packages.toml. Every run must pass the
study's rail checks: rails within 2% of their swing at the launch, each board at its final level
within 2% at the end, and die vdd minus vss within 10% of vdd throughout.

The sweep's figure is the peak iovss bounce from the second group's c2p 50% point to the end of
the run. The peak over the whole run is kept beside it. Once the second group launches after the
first group's peak, that curve is the first group's own peak, so it sits on a floor whose argmin is
a tie. The best skew is picked as follows (aspen_bounce/studies/skew/study.py, pick_best_skew):

| sweep | pick |
|---|---|
| lowest point inside the range | a minimum at its dT |
| two or more adjoining points within 0.5 mV of the lowest | a floor, given as its dT range |
| lowest point at the last dT | a minimum at the end of the range |
| never more than 0.5 mV below its value at dT = 0 | no minimum |

A group of four with the other held high gives the three figures that the report sets beside the
best skew: dT_s of equation 3.5 from the group's T and T_d' of the set's own L and C, dT_s from T
with the measured ring period in place of T_d', and the time from the bounce peak to its deepest
trough. The ring is named for the mode whose period it lies closest to within 15%, the die node's
mode (the impedance peak at die iovss of a small-signal run of the same bench) or the package LC
mode (T_d'), and neither otherwise. The bench is held within 1% of one group instance of all
eight drivers at dT = 0, and of the run with the second group idle at 4 ns on the first group's
peak before the second launches. A miss makes the command exit non-zero.

### Quiet-driver feed-through

`make quiet` runs the feed-through of the thesis's section 2.4 at typ (`python -m aspen_bounce.studies.quiet`,
settings in config/quiet.toml) and writes build/report/quiet.md. `make quiet-sample` runs the CI
sample into build/report/sample: Out30mA on the low side in PGA2 at 1, 4 and 20 ns, bisections
only, and the value check, in about 75 s on two workers.

The bench (aspen_bounce/decks/quiet.sp.j2 and quiet_step.j2) holds one output pad on at DC with
c2p_en at vdd: c2p at die vss for the low side, where the NMOS holds the pad at 0 V, and at die vdd
for the high side, where the PMOS holds it at vddio. Each step puts a triangle of height A and base
W on the driver's own source rail, positive from 0 V on iovss for the low side and negative from
vddio on iovdd for the high side. The other io rail and die vdd and vss are ideal sources, so the
current that the pad's substrate taps carry from the pulsed rail into vss comes from them. The pad
drives the package set's signal path into the switching-noise study's board load (board_load_pf
in config/ssn.toml), and the board node reaches an sg13g2_IOPadIn on ideal supplies through a
second signal path of the same set. Its p2c carries the smallest load of the kit's index for the
receiver's pad-to-p2c arc (0.024 pF), and it flips when p2c crosses vdd/2.

A run fails unless, at the pulse's start, the driver's pad is within 10% of vddio of its rail and
p2c is within 2% of vdd of the level the pad gives, and p2c must be back there at the end. The
pulse starts at 1 ns and the run ends 12 ns after it, because Out4mA in PGA1 takes 7.8 ns after a
20 ns full swing to bring p2c back. The step is bounded at W/50 and at most 5 ps, as on the
immunity bench.

A curve is searched as a noise_immunity table is, at the one load: the narrowest width that a full
swing flips, then heights bisected to 5 mV at widths that the Gaussian process fit over log width
picks, and the fit's table. fit.py takes a single load when the caller asks for it (`least_loads=1`);
the library's tables keep their two-load check. A width that a full swing does not flip is immune,
and a curve that no width up to 20 ns flips is a result. For each immune width the report gives
the extreme level of the receiver's pad node beside the level the receiver needs, its rest level
plus or minus its own noise_immunity height at that width and load from a Liberty file of ours
(`--receiver-lib`, by default liberty/typ/sg13g2_IOPadIn.lib). Where no width flips, the curve is
reported at 8 geometric widths from 0.05 to 20 ns, and below a floor at the widths that the floor
search ran.

At Out30mA in PGA1 with W = 2 ns, aspen_bounce/decks/quiet_check_pga1_2ns.sp is written apart from
the template: a unit triangle scaled by a DC source in a B source on each io rail, swept in its own
control loop in 100 mV steps to the first flip and then in 5 mV steps over the last 100 mV. Its
first flip must lie within 10 mV of the bench's bisection, and the lowest receiver pad level of
one high-side point at full swing within 10 mV of the bench's. The deck states its bench in
.param lines and its tran lines, and the command refuses to compare when they differ from the
bench's, and exits non-zero when a comparison misses.

### Damping resistors

`make damping` runs the damping-resistor trade study of the thesis's section 3.3 at typ (`python -m
aspen_bounce.studies.damping`, settings in config/damping.toml) and writes build/report/damping.md
with three plots. `make damping-sample` runs the CI sample into build/report/sample: PGA2 at rd = 0
and 20 Ohm on a coarse grid of s = 0.5, 1, 2 and 4, N = 1 and 2, and every value check.

The driver is sg13g2_IOPadOut30mA_damped, which `make netlist` appends to the group netlist
(netlist/sg13g2_io_group.sp) and never to the plain one that the Liberty comes from. The
converter copies the pad's two output clamps with the output device's rail terminal moved to a
new port, so that the NMOS source reaches iovss and the PMOS source reaches iovdd each through its
own resistor of rd / mult. The bodies stay on their rails, the clamps' taps stay on iovss. The
two clamps and the GateLevelUpInv that drives their gates take mult = mult * scale, so s scales
the whole driver as the thesis does. Scaling the output devices alone made the pad slower (review
row 22). ngspice takes a 0 Ohm resistor as 1e-12 Ohm, which made a run at N = 2 thirty times
slower and moved its droop by 60%, so rd has a floor of 1 mOhm in the netlist and the bench
refuses an rd between 0 and 1 mOhm. At rd = 0 and s = 1 the variant gives the plain pad's figures
within 0.002% in every package at N = 1 and 2.

The bench is the switching-noise bench with its settle checks, the N damped pads one group
instance. For each package and rd the study runs N = 1 on the coarse grid s = 0.25, 0.5, 1, 2, 4
and 8, and reports where the fall delay at the board does not fall as s grows. It then bisects
on log s, starting from the first pair of grid sizes whose delays straddle the plain pad's N = 1
fall delay, and stops at the first size within 1% of it (a grid size within 1% needs no
bisection). The bisection fails after 12 runs. Where no pair straddles the target, the delay is
not restored, the study takes the fastest grid size, and the report names every figure of that
rd as one at an unrestored delay. At the chosen s it runs N = 2 for the table and N = 1 to 32
for the noise curves. At rd = 0 it also runs N = 8 at every grid size, for the undamped
trade-off. A further point whose rails have not settled before an edge is run once more with
twice the 80 ns between edges.

Each resistor's area is its body's, rd / rsh squares of the width in config/damping.toml (20 um),
with rsh = 7 Ohm a square from the kit's rsil (res_typ of cornerRES.lib). The width is held over
the kit's Rsil.a least width (0.5 um), each length over Rsil.f (0.5 um), and the report gives the
resistance of the contact heads (4.5 Ohm um each, rzspec of the kit's rsil) that the area leaves
out.

The value checks, each in `make damping` and in CI:

| check | bound |
|---|---|
| rd = 0, s = 1 against the plain pad, in each package at N = 1 and 2: bounce, droop, It, supply current, T and both delays | 0.1% |
| aspen_bounce/decks/damping_check_pga2_rd20_n2.sp, two explicit pads written apart from the template and from the converter's variant, at PGA2, rd = 20 Ohm, N = 2 and the study's chosen s: bounce and both delays | 5% |
| aspen_bounce/decks/damping_source.sp.j2 at DC, two pads as one instance with rd = 20 Ohm, 10 mA a pad forced into the pad held low and out of the pad held high: the drop from each source node to its rail against I rd | 2% |

The scaling itself is held in tests/test_netlist_damped.py, which flattens the variant: at
scale = 2 every device under the two clamps and the gate drive has twice its m (a tap half its
r) and no other device changes, and at mult = 3 every device has three times the plain pad's m.
tests/test_damping_faults.py applies two planted faults of tests/faults to a copy of the
converter, a resistor written as rd where the group form needs rd / mult and a PMOS clamp whose
source is joined to iovdd itself, and holds the source check to failing on the legs each one
breaks.

In `make damping` at 2c0c303 (reports/damping_typ.md) the plain pad's N = 1 fall delay in PGA2 is
2.103 ns, rd = 5, 10 and 20 Ohm are restored at s = 1.091, 1.189 and 1.542, and the bounce at
N = 2 then rises from 152.7 mV to 157.6, 161.9 and 177.2 mV. The peak return current stays within
2% (53.9 mA at rd = 0, 55.0 mA at 20 Ohm) while T falls from 0.604 to 0.528 ns, so the larger
driver's return current rises faster and the bounce grows with it. PGA1 and DIP behave the same
way (330.2 to 356.4 mV and 395.7 to 419.7 mV from rd = 0 to 20 Ohm). No s restores the delay at
50 or 100 Ohm, where the fastest grid size is s = 4 (2.269 and 2.853 ns in PGA2), and from s = 4
to 8 the fall delay rises again at 20 Ohm and up in every package and at rd = 0 in PGA2. At
100 Ohm the bounce at N = 2 is lower (115.6 mV in PGA2), with the fall delay 0.75 ns longer than
the plain pad's. The thesis's 40% at 50 Ohm and 75% at 100 Ohm, for drivers of 25 pF in 2 ns,
are set beside our figures in the report without a pass mark.

## Own QA

`make qa` holds the CI sample against the kit's shipped tables and checks what signoff does not
simulate on these pads. Each row after the kit median runs decks of its own (aspen_bounce/decks/qa_*.sp.j2), written apart from the characteriser's, at
fixed points listed in config/qa.toml: grid points, points between grid lines in both axes,
and points in the last interval of both axes. A row that misses its bound or can't run makes
the command exit non-zero, and CI stops there.

| row | compares | bound |
|---|---|---|
| kit median | every delay and slew entry of the library that lies inside the kit's index range, against the kit's sg13g2_io table of the same cell, arc and corner interpolated at the entry's slew and load, pooled over the corner | median of the absolute relative errors 25% |
| pad capacitance | the written pad capacitance of every three-state and bidirectional pad (driver off), the charge over the swing, with the mean over the swing of the small-signal capacitance from AC runs at 10 MHz at 17 pad levels from 0 V to vddio (Simpson's rule) | 5% |
| bidirectional input | the pad-to-p2c tables of every InOut pad, interpolated as OpenSTA does, with direct runs with c2p_en low | 5% or 2 ps |
| disable arcs | the three_state_disable tables of every three-state and bidirectional pad with direct runs | 5% or 2 ps |
| enable arcs | the three_state_enable tables of every InOut pad with direct runs | 5% or 2 ps |
| three-state logic | the pad's written function and three_state with operating points of every (c2p, c2p_en) vector, the pad pulled to each rail through 35 kOhm | 10% of vddio |
| unseen points | every delay and slew table of the library (c2p to pad, pad to p2c, three-state enable and disable), interpolated, at off-grid (slew, load) points with direct runs, seven on the pad-to-p2c grid and six on the others | 5% or 2 ps |
| one core gate | the pad-to-p2c tables of IOPadIn and every InOut pad at six pad slews, read as OpenSTA reads them at the input capacitance of one sg13g2_buf_1, against direct runs with p2c into that gate at transistor level | 5% or 2 ps |
| unseen widths | each noise table of IOPadIn and the InOut pads, interpolated bilinearly, at five (width, load) points a side that the fit never saw, one in the last interval of both axes, against a direct bisection | 5% or 20 mV |
| noise playback | each noise table at four points a side: a pulse 5% under the written height must leave p2c, one 5% over must flip it | every point |
| timed path | OpenSTA's delay from c2p of TriOut16mA through its pad, a PGA1 board net and IOPadIn to p2c, with a SPEF of the net, against one ngspice run of the whole path | 10% each edge |
| readers | OpenSTA reading the timed path's SPEF and SDF, and Yosys mapping a small counter (yosys/) with the written pads and sg13g2_stdcell | no warning, one pad a port bit |

The kit median is pooled as signoff's reference check pools it, over every delay and slew entry
of the corner, and its per-table medians are listed beside it in the summary without a bound.
The pad-to-p2c cell_rise tables stand apart there (98.3% at typ in reports/qa_typ.md), because the
kit floors those entries near 83 ps where our receiver's delay goes negative at large slews. Entries
at the receiver's added loads lie below the kit's index and are left out of the kit median. A corner whose
pooled median misses is left out of the written library and listed in signoff/pending with its
median until it passes. `make qa` also draws histograms of the kit errors and of the
unseen-point errors into build/report and copies the summary there with the command, commit
and date of the run. `QA_LIB=build/lib/typ/aspen_bounce_typ.lib` runs the same rows on the
whole cell list, which is how reports/qa_typ.md is made.

Each row takes the cells that config/qa.toml names and then every other cell of the library
that has what the row checks, so it covers the CI sample's three cells there and the whole cell
list on build/lib/CORNER. The enable row takes the InOut pads only, because signoff's arcs check
simulates the enable arcs of the TriOut pads but drives no inout pad. signoff simulates no noise table, so the two noise rows cover them. Their points in
config/qa.toml give the width as a place on the table's width axis in log scale, 0 at the floor and
1 at 20 ns, because the floor moves with the corner. A place of 0.5 on a table from 0.2 to 20 ns,
for example, is 2 ns. The unseen widths row
fails when a listed point is one the fit sampled (build/sample/typ/checks/CELL.json lists them)
or lies outside the table. Its direct search starts at the written height and steps out by 10 mV,
doubling until it holds a crossing, so its result is the receiver's to 5 mV whatever the table
says, and only its cost depends on the table. A row that missed a value prints `FAIL on values`,
which each planted QA fault must bring about. The playback row runs every listed point that lies on its table; a point
off its table is an entry of its own that fails the row, and the row's line counts the heights that
flipped 5% under, those that held 5% over and the points off the table apart. The logic row stands
in for signoff's logic check on released pads (see below).

The unseen points row takes the pad list of [unseen_points] for the pad-to-p2c tables and the
core list for those related to c2p or c2p_en. Out30mA has a core list of its own, because its
kit grid runs to 30 pF. Before any run, the row refuses a list unless, for every table it serves,
each point lies inside the index and off every grid line of the written table (0.1% apart at
least), one point lies in the last interval of both axes, and, where a delay changes sign along
the slew, one point lies in a slew interval where it does so at that point's load. The pad-to-p2c
cell_rise does so between 0.48 and 1.8 ns at typ, and there the 2 ps floor is the bound. c2p to pad has
a deck of its own (qa_driver.sp.j2), with c2p_en held high where the cell has one, and it waits
for the pad to settle 4 ns plus 2.5 ns per pF after each edge. Each entry in entries.json names
its pin, related pin and timing type.

The core gate row times the load that p2c usually drives, one core gate. Its direct run
(qa_receiver.sp.j2) loads p2c with the kit's sg13g2_buf_1 at transistor level, from the kit's
sg13g2_stdcell SPICE, with the gate's output left open. The written table is read as OpenSTA reads
it, bilinear inside the index and linear along the edge interval beyond it, at the gate pin's
rise_capacitance for the rise tables and fall_capacitance for the fall tables, taken from the kit's
sg13g2_stdcell Liberty of the corner ([core_gate] in config/qa.toml). The row refuses a Liberty
whose nominal voltage or temperature is not the corner's, and a gate with an input other than the
one on p2c. At typ the gate's A pin is 0.00229 pF rising and 0.00223 pF falling. The skewed corners
take typ's Liberty, whose voltage and temperature they share. Its entries say where the gate's
load lies below the table's load index. Most of its error is in the transitions: p2c's edges into
the transistor-level gate are up to 5 ps slower than the tables give at the gate's Liberty
capacitance, so the gate loads p2c more than that capacitance says. In make qa and make qa-full at
6e97bd5 the worst entry of every corner is a transition, at 0.63 to 0.88 of the bound (0.88 at fs),
and cell_rise reaches at most 0.19.
tests/test_qa_gate.py holds the row's deck against one
written apart (tests/cases/qa/core_gate_check_typ.sp) and its reading of a table against OpenSTA's
report_dcalc inside and beyond the index.

The timed path's board net is the PGA1 package from the die node (5 pF to ground, then 2 mOhm and
5 nH) and 2 pF of board at the receiver's pad. The receiver's own package is left out, because it
would take the driver's load past the 10 pF end of its table. SPEF holds no inductance, so OpenSTA
sees R and C only, while the ngspice reference keeps the full RLC. The row runs the deck once more
without L and reports that difference beside each edge without gating on it (+16.6 ps on the
falling edge at typ, make qa at 4ce6819). Most of the path's error is the receiver's. In that run
OpenSTA's arrival at the IOPadIn pad lay within about 2% of ngspice, while the pad-to-p2c part
differed by 115 ps rising and 227 ps falling, because the receiver switches near 0.59 V of a pad
waveform that is not the ramp its table assumes. OpenSTA (sta/timed_path.tcl) writes an SDF of the path, and a second run that reads
it back must give the same delays within the SDF's rounding (0.05 ps an arc at four decimals of a
ns). The readers row reads that SPEF and SDF again in OpenSTA (sta/read_written.tcl), which must
print no warning, give the net the SPEF's capacitance and annotate every delay arc. Yosys
(yosys/pads.tcl) cannot map logic with a library of pads alone, so the counter's logic is mapped
with the kit's sg13g2_stdcell, its inputs are placed on IOPadIn and its three-state outputs on
TriOut16mA with iopadmap, and `stat -liberty` must count one pad a port bit and no cell outside
the two libraries. Both rows keep their files and tool logs in timed_path/ and readers/ under the
QA folder.

## Corners

Every corner is built by the same code from its own lines of config/corners.toml (the kit's MOS
and diode sections, .temp, vdd and vddio) and a kit header. Resistors, capacitors and bipolars
stay typical, and the diodes follow the MOS corner (typical at the skewed ones).

| corner | MOS | vdd | vddio | temp | header and index grids from |
|---|---|---|---|---|---|
| typ | mos_tt | 1.2 V | 3.3 V | 25 C | sg13g2_io_typ_1p2V_3p3V_25C |
| slow | mos_ss | 1.08 V | 3.0 V | 125 C | sg13g2_io_slow_1p08V_3p0V_125C |
| fast | mos_ff | 1.32 V | 3.6 V | -40 C | sg13g2_io_fast_1p32V_3p6V_m40C |
| typ_1p5 | mos_tt | 1.5 V | 3.3 V | 25 C | sg13g2_io_typ_1p5V_3p3V_25C |
| slow_1p35 | mos_ss | 1.35 V | 3.0 V | 125 C | sg13g2_io_slow_1p35V_3p0V_125C |
| fast_1p65 | mos_ff | 1.65 V | 3.6 V | -40 C | sg13g2_io_fast_1p65V_3p6V_m40C |
| sf | mos_sf | 1.2 V | 3.3 V | 25 C | sg13g2_io_typ_1p2V_3p3V_25C, no kit table of its own |
| fs | mos_fs | 1.2 V | 3.3 V | 25 C | sg13g2_io_typ_1p2V_3p3V_25C, no kit table of its own |

The header is refused unless its operating conditions, nominal point and voltage_map give the
corner's vdd, vddio and temperature. The kit ships no sg13g2_io Liberty at sf and fs, so their
libraries take typ's header (units, thresholds, levels and templates) under operating conditions
of their own name (aspen_bounce_sf_1p2V_3p3V_25C), and the library's comment says so. They have
no kit median, and their signoff corners set `unlike_kit` with that reason. The slow corners wait
8 ns rather than 3 ns for the disable arc's driver current, which falls more slowly at 125 C.

Nothing is defaulted at 125 C or -40 C. A run that fails (no convergence, a measure that finds no
crossing) ends its own table: the characteriser goes on with the others, leaves that table out of
the corner's library and lists it in misses.json with the error, and the table stands in
signoff/pending by cell, arc and corner until it passes.

`make qa` runs every row on the CI sample at typ. `make qa-full CORNERS="..."` runs every row
but the unseen points, the timed path and the readers on the whole library of each corner in
build/lib/CORNER: the kit median, pad capacitance, bidirectional input, disable and enable arcs,
three-state logic, one core gate, unseen widths and noise playback. Their fixed points lie on the
kit's index grids, which are the same at every corner, or, for the core gate row, anywhere inside
the pad slew index, while the unseen points must miss the grid lines that each corner's refinement
adds. The disable decks run 1 ns past the corner's disable window. `make qa-corners` runs the kit
median, the three-state logic and the core gate row on the CI corners (slow, fast, fast_1p65 and sf
on the reduced grid). The noise points follow each corner's
own tables, because they are given as places on the width axis. The kit median is pooled per
corner and bounded at 25%. At sf and fs the row prints "none" with its reason. Any row can be
chosen alone with `python -m aspen_bounce.qa --rows kit,logic,...`.

`make signoff-full` runs signoff on all eight corners and the whole cell list
(signoff/aspen_bounce_full.toml, libraries in build/lib/CORNER). Only SIGNOFF PASS there clears
a release.

## Known kit hazards

- ngspice 45 stops every output-pad transient with "Timestep too small" in the kit's dantenna
  model (darea and dperim with a 0.7 us transit time). The converter maps dantenna to
  dantenna_tt0, the kit's model with tt = 0, generated from the kit's diodes.lib. These diodes
  stay reverse biased in every bench here. A test compares one pad edge against the kit model
  at nbv = 1, which also converges: delays agree within 0.1%.
- The kit's sg13g2_io Liberty gives the IOPadIn pad 0.221 pF. Our netlist, the plain CDL
  without layout parasitics, gives 0.111 pF (typ run of make sample), and that is what we
  write, because signoff measures the same netlist.
- The kit gives the driver-off pads 0.163, 0.241 and 0.332 pF (TriOut4mA, 16mA and 30mA) and
  0.189, 0.265 and 0.354 pF (InOut4mA, 16mA and 30mA). Our netlist gives 0.108, 0.139 and
  0.179 pF, and 0.126, 0.157 and 0.197 pF (make CORNERS=typ at 0dd123a), for the same reason as
  IOPadIn.
- The receiver's pad-to-p2c cell_rise is negative at large slews (p2c rises before the pad
  reaches 1.65 V). We write it as measured, where the kit floors these entries near 83 ps.
- The kit's .spiceinit finds models and OSDI files through `$PDK_ROOT/$PDK`. The runner sets
  `PDK=ihp-sg13g2` for every ngspice run, because the machine's default `PDK` names another kit.
- The CDL declares `sub!` global. We keep it global inside one pad and local between pads, so
  that a bench with several pads does not short their grounds through a zero-ohm substrate.
- signoff's reference check reports N/A for these pads (its kit list holds only
  sg13g2_stdcell). The kit-median row of make qa stands in for it.
- signoff drives no inout pad, so it simulates neither the InOut pads' enable arcs nor their
  pad-to-p2c arcs, and it notes that the library has no c2p to p2c arc on those cells. That path
  runs through the pad pin (c2p to pad, then pad to p2c), as in the kit's library. The enable
  and pad-to-p2c tables of the InOut pads are checked by make qa.
- signoff's logic check pulls a released pad with a conductance that scales as 1/step_ns, so
  the released pad of every three-state and bidirectional cell ends short of 10% of a rail
  whatever step_ns. These items stand in signoff/pending with a 'tool:' reason, and make qa's
  three-state logic row checks the released and driven states instead.
- signoff's logic deck starts with the pad released and its pull sources at 0 A, so only
  junction leakage sets the pad's DC level. For InOut4mA at typ_1p5 and slow_1p35 ngspice's
  operating point fails there in both of signoff's attempts, while the same deck with 1 GOhm
  from the pad to ground runs. Both stand in signoff/pending with a 'tool:' reason.
