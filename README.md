# daylight-sense-cells

daylight-sense-cells is a library of layout primitives for the SG13G2 3.3 V
devices (sg13_hv_nmos, sg13_hv_pmos, rhigh and cap_cmim), drawn with
klayout.db in Python, and the ultra-low-power peak current sensor built from
them. The sensor sits in series with a harvesting charge pump's output, draws
under 100 nA and flags 10 % peaks in the pump's current.

Each primitive is a parameterised cell whose name carries its parameters, for
example `dsc_pmos_w1u0_l0u4_f4` (finger width 1.0 um, length 0.4 um, four
fingers). The same generator writes the cell's SPICE subcircuit, so layout and
netlist always agree.

## Tools

You need these tools on your PATH. The `chip` machines of this project provide
all of them, and `make` stops with a message that names any that are missing.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off: DRC on the kit's KLayout deck, LVS, extraction, the specification's benches and the planted faults |
| ngspice | Benches and the project's own simulation tests |
| KLayout | Drawing (klayout.db), the kit's PCells for the comparison, pictures |
| Magic, Netgen | Extraction and LVS, run by `signoff` and by the PCell comparison |
| xschem | Schematics of the sensor's blocks |
| python3 (3.11 or newer) | The generators and checks, in a venv that `make` creates |

The process kit is read from `$PDK_ROOT/ihp-sg13g2`.

## Getting started

Run these two commands from the repository's root.

    make
    make check

`make` creates the Python venv `.venv` with numpy, scipy, jinja2, klayout and
pytest, then draws every layout and writes every netlist into `build/`.
`make check` runs the tests, the project's own checks (finger count, guard-ring
closure, well-tie count, mirror diffusion, PCell comparison) and both sign-off
runs at the same time, each into its own log under `build/check/`. It then
prints each log whole, the wall time of each part and the pending list.

Only a sign-off run whose last line reads `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed items, all of which stand in
`signoff/pending` with their reasons.

## Layout

| Path | Contents |
|---|---|
| `daylight_sense_cells/` | Python package: `tech` (layers and rules), `primitives`, `blocks` (one module a block: the sense array block's netlist and the amplifier's pair; no block layout is drawn yet), `build`, `checks`, `sizing`, `studies` (one-off characterisations), `views` |
| `benches/` | ngspice decks that signoff runs on the extracted netlists |
| `signoff/` | Sign-off configurations, the locked limits, and `pending` |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for the planted faults |
| `xschem/` | Schematics and symbols of the blocks |
| `doc/` | Datasheet, guides of the sense array, the bias block, the references, the amplifier and sense loop, the checks, the studies and the code, sizing report, PCell comparison report, design review table |

## Primitives

The library draws six primitives: a MOS device with fingers, a ratioed
pair, a current mirror, the sense array, an rhigh serpentine and a cap_cmim
array. The datasheet `doc/primitives.rst` gives each primitive's cell name,
design and ports, and the figures of its signed-off instances. The sense
array has a guide of its own, `doc/sense_array.rst`.

## Blocks

| Block | Schematic | Ports | Guide |
|---|---|---|---|
| Bias | `xschem/dsc_bias.sch` | VDD, VSS, IBP1, IBP4, IBN1, IBN4, VBP, VBN, VCP, VCN | `doc/bias.rst` |
| References | `xschem/dsc_reference.sch` | VDD, VSS, VBP, VCP, VBN, VCN, VLOW, VHIGH, VMID | `doc/reference.rst` |
| Input amplifier | `xschem/dsc_amplifier.sch` | VDD, VSS, VIN_S, VOUT_S, VBN, VBP, VG | `doc/amplifier.rst` |
| Sense array | `xschem/dsc_sense_array.sym`, the primitive `dsc_sense_n13_w1u0_l4u0` | VIN, VOUT, VG, SEL1 to SEL12, SELN1 to SELN12, VSS, WELL, VIN_S, VOUT_S | `doc/sense_array.rst` |
| Front end | `xschem/dsc_frontend.sch` | VIN, VOUT, VDD, VSS, VG, SEL1 to SEL12, SELN1 to SELN12 | `doc/amplifier.rst` |

`make schematics` exports each block's netlist into `build/xschem/`, which
`signoff/sensor.toml` judges until the block's layout exists. It also writes
the sense array block's netlist from its primitive's and adds it to every
netlist that places the block.

## Checks the project runs

| Command | What it checks |
|---|---|
| `make fingers` | Finger count of each extracted MOS group against the generated netlist, since signoff's LVS judges only the summed width |
| `make rings` | Every guard ring is one closed loop of Activ, contacts and Metal1 around the devices it guards |
| `make ties` | Every n-well has at most 4,000 single contact cuts on its ties, since Magic's resistance extraction of a well slows steeply with that count |
| `make diffusion` | Every active finger of each mirror has the same diffusion on its left and its right, up to the next gate or the island's edge, since the kit's hv models have no SA and SB |
| `make pcell-report` | W, L and finger count of every MOS device against the kit's SG13_dev PCell, extracted by the same extractor |
| `make test` | The pytest suite |
| `make signoff` | `signoff run` on both configurations |

`doc/checks.rst` describes each check and how it fails, and
`doc/development.rst` what the tests compare.

These commands write reports that are committed, and are run by hand after a
change that moves their figures.

| Command | Writes |
|---|---|
| `make doc` | `doc/pcell_comparison.rst` |
| `make pictures` | `doc/images/*.png` |
| `make schematic-pictures` | `doc/images/dsc_*.svg`, a picture of each block schematic |
| `make datasheet` | `doc/primitives.rst`, from the last sign-off run of the primitives |
| `make wiring-record` | `doc/sense_array_wiring.csv`, the sense arrays' simulated wiring figures of the last sign-off run beside their hand estimate |
| `python3 -m daylight_sense_cells.studies.arming --out doc/arming_study.csv` | the arming-device study of the bias start-up |
| `python3 -m daylight_sense_cells.studies.crossings --out doc/bias_crossings.csv` | the bias benches at the crossings outside the sign-off |
| `python3 -m daylight_sense_cells.studies.crossings --benches offset,loop --out doc/amplifier_crossings.csv` | the amplifier's offset and loop benches at the crossings |
| `python3 -m daylight_sense_cells.studies.crossings --benches window --out doc/reference_crossings.csv` | the references' window bench at the crossings |
| `python3 -m daylight_sense_cells.studies.solver --out doc/solver_comparison.csv` | every bench under KLU and ngspice's default solver at tt, ss_cold and ff_hot, figure by figure |
| `make sizing-report` | `doc/sizing.rst`, from the committed device tables |
| `python3 -m daylight_sense_cells.sizing --loop-landings benches/loop_landings.inc` | the loop bench's landing codes at every temperature and supply, from the sizing code |

`doc/studies.rst` describes the studies.

## Sign-off

`signoff/primitives.toml` signs off a fixed set of primitive instances and
`signoff/sensor.toml` the sensor's blocks. Their limits,
`signoff/primitives.limits.toml` and `signoff/sensor.limits.toml`, are copies
of the locked specification and are never edited here. Every row, cell or
fault of the specification that is not built or not met stands in
`signoff/pending`, which CI prints.
