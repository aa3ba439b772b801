# Tayfin

Tayfin sizes the input pair of a continuous-time linear equaliser (CTLE) from a kit's own models, and it holds the CTLE block itself, built for a 2 Gb/s receiver on SKY130 with IHP SG13G2 to follow. The sizes of the block are written once, in `design/sky130/ctle.sizes.toml`, by the sizer (`python3 -m tayfin size --kit sky130`). The schematic and the layout are both generated from that file, and the sign-off tool judges the result over corners, mismatch and extraction.

## Getting started

On a machine with the tools below, these two lines build and check the block:

```
make ctle KIT=sky130
make test
```

`make ctle KIT=sky130` builds the schematic netlist and the layout and runs `signoff run signoff/ctle_sky130.toml`. The schematic is written to `build/schematic/` and netlisted from there, and the sign-off run holds the committed `design/sky130/ctle.sch` equal to it, so after a change of sizes you renew the committed file with `python3 -m tayfin schematic --kit sky130 --out design/sky130/ctle.sch`. `make mc500` runs the offset bench over 500 samples of the extracted netlist (user guide "Benches"). `make crossings` runs the ac bench at every combination of the specification's ranges outside CI, on the schematic and on the extracted netlist, and writes `doc/crossings.rst`. `make gradient` gives the input offset of a linear and a quadratic threshold gradient across the pair row as drawn, for the old and the new arrangement. The user guide "CTLE layout, SKY130" (`doc/layout.rst`) describes the floorplan, the interleaved pair and loads, the bus crossovers and the source wiring, with the gradient study and the figures of the drawn block. `make check-dummies` extracts the layout with `signoff extract` and fails unless every dummy of the pair row, the tail row and the loads has all its terminals on `vss` in the extracted netlist, because LVS drops a device whose terminals share one net. `make test` is the test command. It builds the netlist and the layout, runs `make check-dummies`, pytest, the whole sign-off run and then the schematic-level runs (`make check-schematic`), and prints the time of each of these five stages as it finishes. It fails unless the last line of the sign-off run is `SIGNOFF PASS` or `SIGNOFF OPEN`, and it fails when a schematic-level run exits non-zero. CI runs the same command through `.ci/run`, which first installs the Debian packages and the Python package and checks that the EDA tools and the PDK are present. At its end `.ci/run` prints `signoff/pending`.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The specification's binding rows hold on the schematic as well as after extraction. Where a layout exists, `signoff run` judges the extracted netlist only, so the schematic level is checked by `make check-schematic`, which `make test` runs after the sign-off run: `signoff sim signoff/ctle_sky130.toml BENCH --schematic` for each bench that carries a binding or own row (`ac`, `offset` with the row's own 40 samples, and `cm`). The command's own row lines are the verdict, and the target fails when any of the three exits non-zero, on a missed row or a failed run. `signoff sim` reads neither `signoff/pending` nor a row's `out_of_reach`. The `noise` and `tran` benches carry stretch rows only (`noise` and `eye_height`), so they run on the extracted netlist only, in the sign-off run.

## Tools

You need the following on your `PATH` or machine:

- ngspice 45
- xschem, with a `.xschem` folder in your home folder
- Magic
- Netgen
- KLayout
- OpenVAF
- the SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT` (the folder that holds `sky130A` and `ihp-sg13g2`)
- Python 3.11 with numpy, and pytest for the tests

Install the package with `pip install -e '.[test]'`. This also installs spicelib from PyPI, whose simulation runner starts the characterisation's ngspice runs and whose raw-file reader reads their results, and matplotlib, which draws the plots.

## Characterisation

The sizer reads the kit's own device data from `tables/<kit>/`, which `make char` rebuilds in full for both kits. `tayfin char --kit sky130 --short` runs a short form and holds it against the committed tables, and `make check-char` holds fT, VIP3, the small-signal values and the junction capacitance of multi-finger devices (the `junctions` table) against second simulations. `make plots` draws the tables into `build/plots/`. The user guide "Characterisation" (`doc/characterisation.rst`) describes each table.

## Gate resistance and the split

`tayfin.gate` gives the gate resistance of a finger split from the sheet and contact resistances in the kit's own extraction files, and `tayfin.rf` holds fT, fmax, NFmin and VIP3 in the multi-finger study's form. `make check-gate-magic` holds the gate resistance against Magic's extraction of segmented gates, `tayfin check --kit sky130 --check fmax` holds fmax against the unilateral gain of a simulated device, `python3 -m tayfin.study` ranks the study's own splits, and `make check-split` chooses the pair's split for the committed case in `tests/cases/` and for the committed design. The user guide "Gate resistance and the RF figures" (`doc/gate_resistance.rst`) gives the model, its assumptions and the figures of each check.

## Sizer

`python3 -m tayfin size --kit sky130` (or `--kit ihp`) searches the pair's length, width and split, the tails, the loads and the RC degeneration over every corner of the specification and the project, and writes `design/<kit>/ctle.sizes.toml` with its predictions. Every candidate is judged in two views, as the schematic is simulated (no wiring, the model's own device capacitances for the fingers as drawn) and as the block is extracted (the drawn split and the drawn wiring), and must meet every row in both. It takes the wiring of the drawn block from `design/<kit>/ctle.parasitics.toml`. `make parasitics` extracts the layout with `signoff extract` and writes the wiring into `build/parasitics/` with `python3 -m tayfin.parasitics`. `make signoff` runs it first, and the sign-off run holds the committed file equal to it, so after a change of layout you renew the committed file with `python3 -m tayfin.parasitics --out design/sky130/ctle.parasitics.toml`. `make sizes` writes the sizes into `build/sizer/`, and the sign-off run holds the committed file equal to them. `tayfin predict --kit sky130` holds the predictions of both views against `signoff sim` on the schematic and on the extracted layout (DC gain within 1.5 dB, peak frequency within 25 %) and prints each miss, `make check-split` holds the committed split, and `make check-offset` holds the offset terms against mismatch samples. The user guide "CTLE sizer" (`doc/sizer.rst`) gives the model, the search and the figures, beside the hand sizing it replaced ("CTLE hand sizing for SKY130", `doc/ctle_hand_sizing.rst`, now for `tests/cases/ctle_hand.sizes.toml`).

## Repository layout

| Path | Contents |
| --- | --- |
| `tayfin/` | The Python package: kits, the specification's corners and rows (`config.py`), characterisation (`characterise.py`, with its deck templates in `decks/`), table files, ngspice runs (`spice.py`), runs of `signoff sim` (`signoff_sim.py`), the junction capacitance of multi-finger devices (`junctions.py`), second simulations (`crosscheck.py`), gate resistance (`gate.py`, and `gate_magic.py` for its check against Magic), the RF figures (`rf.py`), the study's splits (`study.py`), the split choice (`split.py`), the CTLE half circuit (`ctle.py`), the sizer's bias points and half circuits over arrays of candidates (`candidates.py`), the offset model (`offset.py`), the sizer's search and split choice (`sizer.py`), the sizes file and reports it writes (`writer.py`), the checks of the committed sizes against `signoff sim` and of their split (`prediction.py`), the wiring read from an extraction (`parasitics.py`), the dummies of the extracted block (`dummies.py`), the offset check (`offset_check.py`), the noise bench's hand calculation (`noise.py`), the eye (`eye.py`), the 500-sample offset run (`mc500.py`), the crossings of the specification's ranges (`crossings.py`), plots, the sizes file reader, the schematic writer, a netlist reader and the command line |
| `tables/sky130/`, `tables/ihp/` | Characterisation tables as compressed NumPy files, written by `make char` |
| `design/sky130/`, `design/ihp/` | The sizer's sizes files, and for SKY130 the xschem schematic generated from it, the drawn symbol and the wiring of the last extraction |
| `benches/sky130/` | ngspice decks that `signoff` runs (`ac.sp`, `offset.sp`, `cm.sp`, `noise.sp`, `tran.sp`) and the eye's post script (`eye.py`) |
| `layout/sky130/` | Magic Tcl that draws the CTLE from the sizes file, with the device drawing of its rows in `devices.tcl` |
| `layout/test/` | Magic Tcl test structures: the segmented gate and the finger splits |
| `signoff/` | The sign-off configurations (for IHP, its own rows only), the copied specification (`*.limits.toml`) and `pending` |
| `doc/` | User guide in reStructuredText: characterisation, gate resistance and the RF figures, the sizer, the layout, the benches, the hand sizing, the crossings and the design review table |
| `tests/` | pytest suites, with inputs written here in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` (the study's tables, with the script that extracts them) |
| `tests/faults/` | Deliberate test bugs as patches, which `signoff` plants in a copy of the project to show that its checks catch them |
| `.ci/run` | CI entry point, which installs the Debian packages and the Python package, checks the EDA tools and the PDK, runs `make test` and prints `signoff/pending` |

Built files go to `build/`, which is never committed.
