# montage-delay

montage-delay sizes, benches, lays out and signs off a delay-locked delay line on IHP SG13G2 at 1.2 V. The tool is a Tcl package, `montage`, run from tclsh or through `bin/montage`. It turns a timing target into device sizes from fitted ngspice characterisation, writes xschem schematics, draws layouts with Magic Tcl generators, and hands the result to `signoff`.

The first block is a line of 16 current-starved gated delay cells locked to a 200 MHz reference (312.5 ps taps, 5 ns span), built for time-gated SPAD readouts in fluorescence lifetime imaging. Its circuit follows the gated delay line of the reference thesis, Design of a Time-to-Digital Converter and Multi-Time-Gated SPAD Arrays Towards Biomedical Imaging Applications, section 3.2.2.

## 1. Commands

Two commands do all set-up on a fresh machine with the tools below.

| Command | What it does |
|---|---|
| `make all` | Main job: characterise the kit, size the cell and the loop, netlist, draw, check the layout rules, run `signoff run signoff/dll.toml`, check the predicted delay and run the pump bench |
| `make test` | Runs every tcltest suite and ends with a line `N passed, N failed` |

The steps of the main job can also be run alone.

| Target | Command |
|---|---|
| `make characterise` | `montage characterise -kit ihp-sg13g2` |
| `make cell` | `montage size cell -kit ihp-sg13g2 -td 312.5p -vdd 1.2 -fanout 1 -objective area` |
| `make dll` | `montage size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl`: pump current, loop capacitor, loop gain and lock time per corner |
| `make netlist` | `montage bench cells`, then xschem netlists `xschem/gdc.sch`, `tbuf.sch`, `vcdl.sch`, `loopcap.sch`, `cp.sch`, `pfd.sch` and `dll.sch` to `build/xschem/` |
| `make layout` | Magic runs `layout/gdc.tcl`, `tbuf.tcl`, `vcdl.tcl`, `loopcap.tcl`, `cp.tcl` and the logic cells `layout/logic.tcl`; OpenROAD places and routes the detector (`layout/pfd_route.tcl`), and Magic assembles it (`layout/pfd.tcl`) and then the locked line (`layout/dll.tcl`); the GDS goes to `build/gds/`, the logic library to `build/logic/` |
| `make rules` | The project's own layout rule check of the line, of the loop capacitor's guard ring and of the locked line's floorplan (`tools/layout_rules.py`) |
| `make signoff` | `signoff run signoff/dll.toml` |
| `montage layout dll` | `make netlist layout rules`, then `signoff run signoff/dll.toml`; prints signoff's last line and fails when a tool is missing, the build fails or signoff fails (`-jobs N` shares the cores) |
| `signoff sim signoff/dll.toml tap --corner C --samples 0` | The locked line's `tap` bench at one corner, as CI runs it |
| `signoff sim signoff/tap.toml tap_step10 --corner tt --samples 0` | The same bench with ngspice's step held at 10 ps, the check of its step control |
| `signoff sim signoff/tap.toml tap_start --corner tt --samples 0` | The first 30 cycles of the locked line from the predicted lock VCTRL, closed from the start: VCTRL, RESETB and the rising phase error per cycle |
| `signoff run signoff/tap.toml --only faults` | The planted faults with the first-stage variant of `tap9_half_nmos`, which the `dnl_lsb` row does not catch (a listed miss), outside CI |
| `tclsh benches/checks/pfd_pump.tcl C N` | The pump's charge per cycle against the detector's phase error on the extracted detector, N runs at once (after `signoff extract signoff/dll.toml pfd`) |
| `make cp-bench` | The project's own charge-pump bench: net charge per cycle at each corner's lock VCTRL, at most 0.1 fC |
| `make check-cp` | `montage check cp`: the pump's net charge per cycle on the extracted pump |
| `make check-cell` | `montage check cell`: the predicted cell delay at tt against the extracted `gdc` in the sweep fixture |
| `make regenerated` | Reruns the generators of every committed generated file (sweep tables and fit, cell file, line and loop predictions, schematics) and compares |

In tclsh:

    lappend auto_path lib
    package require montage
    montage size cell -kit ihp-sg13g2 -td 312.5p -vdd 1.2 -fanout 1 -objective area

## 2. Tools

The project needs the following tools on PATH, with the IHP SG13G2 kit under `PDK_ROOT`.

| Tool | Use |
|---|---|
| tclsh 8.6 | The tool and its tests |
| ngspice with OSDI | Characterisation sweeps and benches |
| KLayout Python (`PYTHON_EXE`) | Layout rule check |
| xschem | Schematic netlists |
| Magic | Layout generators |
| OpenROAD | Placement and routing of the detector's logic cells |
| `signoff` | Sign-off of DRC, LVS, extraction and the specification |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which lists every open item.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| `lib/montage/` | The Tcl package |
| `bin/montage` | Shell entry point |
| `char/ihp-sg13g2/` | Sweep tables, fitted coefficients and the fit report |
| `cells/` | Sized cells |
| `design/` | Line and loop predictions per corner (`vcdl.predict.csv`, `dll.tcl`, `dll.predict.csv`) |
| `xschem/` | Generated schematics and symbols |
| `layout/` | Magic Tcl generators, and the OpenROAD script of the detector |
| `benches/` | Signoff bench commands (`accuracy`, the detector's `guard` cases) and hand-check decks |
| `tools/` | Layout rule check |
| `signoff/` | `dll.toml`, the locked `dll.limits.toml`, `pending` |
| `doc/` | Design review, CI budget and reports of `gdc`, `vcdl`, `cp` and `pfd` |
| `tests/` | tcltest suites, `tests/cases/`, `tests/fixtures/`, `tests/faults/` |
