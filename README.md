# aspen-bounce

aspen-bounce characterises the IHP SG13G2 IO pads (sg13g2_io) in ngspice and writes Liberty
that OpenSTA and Yosys read. The kit's CDL is converted into one ngspice netlist
(netlist/sg13g2_io.sp), deck templates under aspen_bounce/decks/ sweep each arc over the kit's
table grids, and the writer puts the measured tables into a library whose header is read from
the kit's shipped sg13g2_io Liberty of the same corner. Every number in the tables comes from our
own ngspice runs. The design is described in the project's architecture document, and
doc/design_review.rst tracks each finding of its design review.

This first release covers sg13g2_IOPadIn, sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA at the
typical corner (mos_tt, vdd 1.2 V, vddio 3.3 V, 25 C). What is not built yet is listed in
signoff/pending.

## Setting up

Two commands, from the repository's root on a machine with the chip image:

    make          # the default cell list at typ: build/lib/typ/aspen_bounce_typ.lib
    make test     # the unit tests

Both create a virtual environment in .venv and install the package with pip on first use. They
need `PDK_ROOT` set to the folder that holds ihp-sg13g2. Every Python package that
pyproject.toml names (numpy, scipy, scikit-learn, jinja2, liberty-parser, matplotlib, pytest)
is served by PyPI here, so none was replaced.

Other targets: `make sample` builds the CI sample into build/sample/typ, `make netlist`
converts the kit CDL again into build/netlist/sg13g2_io.sp, `make CORNERS="typ slow"` builds more
corners once they are defined, and `WORKERS=N` sets the number of ngspice processes (default:
the cores this process may use).

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, with the kit's .spiceinit and OSDI models |
| OpenSTA (`sta`), Yosys | reading the written Liberty (sign-off) |
| `signoff` | the project's sign-off: `signoff run signoff/aspen_bounce.toml` |

`signoff` judges the library against fresh ngspice runs of the same netlist. Only a run whose
last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending. CI (.ci/run) runs the tests, builds the CI sample, runs signoff
whole and prints signoff/pending.

## Outputs

| file | contents |
|---|---|
| build/lib/CORNER/aspen_bounce_CORNER.lib | the library of one corner |
| build/lib/CORNER/cells/CELL.json, CELL.lib | measured values in SI units, and the cell group |
| build/lib/CORNER/checks/CELL.json | final grids and the worst between-point error per table |
| build/lib/CORNER/misses.json | arcs left out of the library because a between-point check missed |
| build/cache/KEY.json | ngspice results, keyed on the deck, its models, .spiceinit, OSDI files and `ngspice -v` |
| liberty/typ/*.lib | committed sample of the CI build, held equal to it by signoff's rebuilt check |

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
between 0.48 and 1.2 ns. After the grid is simulated, the midpoint of every interval is
simulated along both axes. Where linear interpolation misses ngspice there by more than half of
the arc bound (5% or 2 ps, whichever is larger), the interval is split. This repeats for up to
three rounds, and a last round only checks. An arc whose worst midpoint still misses the full
bound is left out of the library and named in misses.json.

Pin capacitance is the charge delivered by a ramp source (0.1 ns 10-90%) over the swing,
averaged over the rising and falling ramp.

## Known kit hazards

- ngspice 45 stops every output-pad transient with "Timestep too small" in the kit's dantenna
  model (darea and dperim with a 0.7 us transit time). The converter maps dantenna to
  dantenna_tt0, the kit's model with tt = 0, generated from the kit's diodes.lib. These diodes
  stay reverse biased in every bench here. A test compares one pad edge against the kit model
  at nbv = 1, which also converges: delays agree within 0.1%.
- The kit's sg13g2_io Liberty gives the IOPadIn pad 0.221 pF. Our netlist, the plain CDL
  without layout parasitics, gives 0.111 pF (typ run of make sample), and that is what we
  write, because signoff measures the same netlist.
- The receiver's pad-to-p2c cell_rise is negative at large slews (p2c rises before the pad
  reaches 1.65 V). We write it as measured, where the kit floors these entries near 83 ps.
- The kit's .spiceinit finds models and OSDI files through `$PDK_ROOT/$PDK`. The runner sets
  `PDK=ihp-sg13g2` for every ngspice run, because the machine's default `PDK` names another kit.
- The CDL declares `sub!` global. We keep it global inside one pad and local between pads, so
  that a bench with several pads does not short their grounds through a zero-ohm substrate.
- signoff's reference check reports N/A for these pads (its kit list holds only
  sg13g2_stdcell). The kit-median comparison is the project's own QA and is not built yet.
