# rockbed

rockbed sizes analog blocks on SKY130 and draws them, and every answer it gives is
checked against ngspice. It writes the sized netlists from Jinja2 templates, the
layouts in gdstk, and the benches and reports that put each predicted figure beside
the simulated one. It is being proved on two blocks that share a 1.2 V supply (1.08
to 1.32 V): a low-noise neural recording preamplifier in the Harrison style and the
power-on reset and brown-out monitor beside it.

Today the device tables are built from ngspice sweeps at every corner of the lock,
the YAML specifications of both blocks are read and checked, and the whole
preamplifier (`preamp`) is sized and rendered as a schematic: the OTA, the feedback
pseudoresistor with its gates on `vpr`, the reset cell that moves `vpr` to a
replica-biased level while `rst` is high, the reference-side pseudoresistor with its
switch from `inp` to `vref`, the inverter, C1 and C2. The sizing holds the predicted
supply and common-mode rejection at every corner, supply and temperature, keeps a
nulling resistor only where the `openloop` bench needs one, and chooses the count of
C1 units that centres the gain. Its sizing report, `doc/preamp_sizing.md`, puts every
predicted gm, current and pole beside ngspice and tables the feedback network, the
reset, the loop margins and the rejection beside the benches. The whole block is drawn from
the sizing: the OTA on top with its input pair at its lower edge, the two input nets dropping
straight down between the reference side (C2ref, its chain, C1ref) on the left and the
feedback side (C2, its chain, C1) mirrored on the right, and the reset cell and the inverter
in a band under the C1 arrays. Every cell and the block pass DRC, LVS and extraction in
`signoff run`, and the specification's benches run on the extracted block at every corner,
supply and temperature and on 40 mismatch samples, where every binding row holds. The
project's own power-up rows run there too: after a power-up in reset, with `rst` released 2 ms
after the supply ramp, `out` must be within 1 mV of its reset-mode level at release and within
10 mV of its normal-mode operating point 1 ms later. So `signoff run signoff/preamp.toml` ends in `SIGNOFF PASS`. Outside CI, `make mc`
runs the rows with samples on 500 samples (`doc/preamp_mc.md`) and `make crossings` runs the
`ac` bench with the fets of each corner against low and high passives (`doc/crossings.md`). A study of the pseudoresistors' n-well
diodes on the whole schematic (`doc/well_diodes.md`) chose the node of each well, which the sizing,
the netlists and the layout check read, and records the attempts at the 125 C stretch row. The project's own open items, the
POR among them, are listed, one row per item,
in `signoff/pending`.

## Set-up

On a fresh machine, from the root of a clone:

```
make          # builds the device tables, sizes, renders the netlists, draws the layouts and runs the own checks
make test     # the above, then pytest and both sign-off runs
```

`make test` is the project's test command, and `.ci/run` installs the Python
packages (`pip install -e '.[test]'`) and the few Debian packages it uses before
calling it.

## Tools

The project needs these on the machine: the SKY130 kit (sky130A under `$PDK_ROOT`),
ngspice, Magic, netgen, KLayout and `signoff`. Python packages come from
`pyproject.toml`: numpy, scipy, jinja2, gdstk, pyyaml, klayout, matplotlib and pytest. Each of
the packages that the specification names is served here, so none is replaced.

`signoff` is the project's sign-off. It runs the kit's DRC in KLayout and Magic, LVS
with netgen, extraction and the benches over every corner, and judges the result
against the specification tables in `signoff/*.limits.toml`, which are copied
unchanged from the lock. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that every failing item is one of the rows of
`signoff/pending`. The kit's KLayout deck that `signoff` runs has no rule for poly.7
(diffusion 0.25 um beyond a gate), and Magic's poly.7 leaves out the lvt devices, so
`make check-layout` holds every drawn gate to it.

## Flow

| Step | Command | Writes |
|---|---|---|
| Specifications | `make spec` | pass or fail for `specs/preamp.yaml` and `specs/por.yaml` |
| Device tables | `make tables` (`rockbed tables`) | `build/tables/DEVICE_CORNER.npz`, `build/tables/element_CORNER.npz` |
| Sizing | `make size` | `build/preamp/sizing.json`, `build/preamp/predicted.json`, with ngspice runs of the feedback network, of the reset's resistance and of the `openloop` bench at every binding point; kept while `build/preamp/size.key` matches its inputs |
| Netlists | `make netlists` | `build/cells/*.spice` and `build/benches/preamp/*.sp`, compared by sign-off with the committed `cells/*.spice` and `benches/preamp/*.sp` |
| Own length check | `make check-lengths` | pass or fail, with the places |
| Layout | `make layout` | `build/gds/*.gds` (each cell, the inverter and the block `preamp.gds`), `build/preamp/layout.json` |
| Own layout check | `make check-layout` | pass or fail for each drawn cell and the whole block, with the places: the pair's closed guard rings, a dummy on its supplies at both ends of the pair's and the OTA's rows, each n-well tied to its one net with the pseudoresistor wells counted and no pseudoresistor gate on an OTA input, the dummy ring of every MIM array, and diffusion reaching 0.25 um beyond every gate (poly.7) in every cell with gates, the inverter and the block |
| Sizing report | `make report` | `doc/preamp_sizing.md`, from one typical ngspice run, the `openloop`, `psrr`, `cmrr`, `op` and `ac` benches at every corner, supply and temperature, the `powerup` bench on the extracted block at the extremes, the layout record (extents and drawn wells), Cpar measured on the extracted block (`signoff extract`, then `python3 -m rockbed.extracted`) and the `ac` bench on the extracted block at the lowest schematic point |
| Prediction check | `make check-prediction` | pass or fail: every predicted gm, current and OTA pole, f_L of the whole block and the feedback chain's resistance in normal operation and in reset, within 15 % of ngspice at tt, 27 C, 1.2 V |
| Sign-off | `make signoff` | `build/signoff/preamp/`, `build/signoff/por/` |
| Well study | `make study-wells` | `doc/well_diodes.md`, its per-point table `doc/well_diodes.csv` and the node of each well in `doc/well_diodes.json`, which the sizing reads; from runs of the whole schematic with each pseudoresistor well on each candidate node, and the attempts at f_L at 125 C; about 6 minutes on 8 cores, not run in CI |
| AC-coupling comparison | `make study-ac-coupling` | `doc/ac_coupling.md`: table 5.1 of the reference thesis beside the weak-inversion model and ngspice on SKY130, a comparison and never a pass mark |
| Crossings | `make crossings` | `doc/crossings.md`: the `ac` bench on the extracted block with the fets of each of tt, ss, ff, sf and fs against low and against high passives, at -20 C (1.08 and 1.32 V), 85 and 125 C (1.08 V) and 27 C (1.2 V), judged against the lock's rows on gain, f_H and f_L; about half a minute after `make layout`, not run in CI |
| Mismatch study | `make mc` | `doc/preamp_mc.md` and its histograms in `doc/preamp_mc/`, from 500 fixed-seed samples of every row with samples on the extracted block through `signoff sim`: each figure's mean, sigma, least and greatest value and distance to its limits in sigmas, samples 1 to 40 beside them and compared with the sign-off run's values in `build/signoff/preamp/spec/values.csv` where that file exists, and the offset's sigma against the kit's threshold mismatch; not run in CI |

The tables took 131 s on 8 cores in the run quoted in `doc/tables.md`. They are
rebuilt only when their generator, the kit facts or the lock change. `make case-table`
rewrites the small table in `tests/cases/tables/` that the unit tests read, and
`make bench-tables` times a full build and compares the tables and a square-law
estimate with ngspice.

The sizing needs the tables, so `make tables` must come first on a fresh tree, as in
`make`. A full sizing takes a few minutes on 8 cores. It is kept while its inputs are
unchanged: the code that it imports, the templates, the specifications, the tables,
the ngspice version and the kit's path, hashed into `build/preamp/size.key`. So a fault
build that patches only the layout generator does not repeat the search. After a
deliberate change to a template or a size, `make cells` copies the rebuilt netlists
and benches over the committed ones.

## Layout

| Path | Contents |
|---|---|
| `rockbed/layout/` | layers and rules, the drawing primitives, the pair, capacitor and OTA cells (`cells.py`), the narrow long devices and the pseudoresistor and reset cells (`narrow.py`, `feedback_cells.py`), the reset inverter (`inverter.py`), the block's floorplan and wiring (`block.py`), and the rows, finger order and dummy counts that the netlists share (`plan.py`) |
| `rockbed/checks/` | the own layout, length and prediction checks |
| `rockbed/devices.py`, `rockbed/tables.py`, `rockbed/probe.py` | kit device facts, the device tables and their lookup, direct ngspice operating points |
| `rockbed/spec.py`, `specs/` | the YAML specification reader and the two block specifications |
| `rockbed/sizing/` | the OTA's operating point, small-signal model and rejection (`ota.py`), its sizing and the gain centring (`preamp.py`), and the pseudoresistors, the reset, the reference switch and the nulling resistor (`feedback.py`) |
| `rockbed/report.py` | the sizing report and its typical ngspice run |
| `templates/`, `cells/` | netlist and table-sweep templates, and the netlists rendered from them |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `benches/preamp/` | the preamplifier's benches, rendered from `templates/`: `ac`, `noise`, `op`, `psrr`, `cmrr` and `powerup` of the whole block, the OTA's `openloop`, and `well_diode.spice`, which brings in the kit's n-well diode model at the corner's multipliers |
| `benches/study/` | study decks that are not sign-off benches |
| `tests/` | pytest, with `cases/` (inputs the project writes), `fixtures/` (inputs taken from elsewhere) and `faults/` (deliberate-bug patches) |
| `rockbed/study/` | the n-well diode study and its choice of each well's node (`wells.py`), the attempts at f_L at 125 C (`hot.py`), the AC-coupling comparison (`ac_coupling.py`), the crossings (`crossings.py`) and the 500-sample mismatch study (`mc.py`) |
| `doc/` | design notes, the device tables, the studies and the review table |
