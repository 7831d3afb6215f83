# Band-pass filter and layout primitives on SKY130

This project designs a tunable second-order gyrator-C band-pass filter for
battery-powered vibration tags. It runs from a 1.0 V rail in weak inversion
and feeds a single-slope ADC of the same project. Everything is drawn on the
open sky130A process kit from a Magic Tcl library of parameterised layout
primitives: devices, interdigitated and common-centroid current mirrors,
differential pairs with dummies, common-centroid arrays of cap_mim_m3_1
capacitors, and substrate and n-well tap rings.

## 1. Commands

The first two commands start from a fresh clone and do all set-up and work.

| Command          | What it does                                                                 |
|------------------|-------------------------------------------------------------------------------|
| `make`           | builds every layout, netlist, bench and gm/ID table, runs `signoff run` on every configuration and prints the sign-off summary with the open rows |
| `make test`      | everything `make` does, then every unit test (`tests/run.tcl`), some of which read what `make` built |
| `make sizing`    | the gm/ID tables under `build/gmid` (doc/sizing.rst)                         |
| `make sizes`     | rewrites `sizing/bandpass.sizes` from the gm/ID tables                        |
| `make schematic` | rewrites the band-pass schematics and testbenches under `xschem/` from the sizes |
| `make netlist`   | netlists the band-pass schematic and testbenches with xschem into `build/`   |
| `make datasheet` | rewrites doc/primitives_results.rst and doc/bandpass_results.rst from the last whole sign-off runs, after `make bias` |
| `make merged`    | the merged extractions under `build/merged` of the tiles listed in `layout/sweep.tcl` and of the band-pass subcells listed in `signoff/bandpass.toml`, on which they are signed off (doc/primitives.rst) |
| `make area`      | measures the band-pass tiles and the drawn subcells built by `make layout` and writes the block's area budget to `build/area/budget.txt` (band-pass datasheet, section 12) |
| `make bias`      | runs the band-pass reference with mismatch in 30 copies and prints sigma over mean of the unit current |
| `make crossings` | runs the band-pass tune, ringdown and lines benches at four corner crossings and the match bench over 30 mismatch samples at ff_hot, outside CI, and rewrites doc/crossings_results.rst |
| `make tail-study`| runs the tail bench on the schematic at 85 C with the input tail's switches lengthened or left out, outside CI (band-pass datasheet, section 13) |

`bash .ci/run` is what CI runs: it installs the system packages, checks the
tools, creates `~/.xschem` and calls `make test`.

## 2. Sign-off

The project is signed off by the `signoff` command, which is required and is
not part of this repository. It runs the kit's DRC (KLayout and Magic), LVS
(Magic and netgen), parasitic extraction and the benches on the extracted
netlists at every corner. The last line of `signoff run` is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open rows in `signoff/pending`, which CI prints.

| Configuration            | Contents                                    |
|--------------------------|---------------------------------------------|
| `signoff/primitives.toml`| the primitive sweep cells, among them the band-pass tiles, their mirror, pair, capacitor and array benches and planted faults |
| `signoff/bandpass.toml`  | the band-pass filter and its subcells, its tune, supply, ringdown, thd, noise, match, tail and cmloop benches and its planted faults |
| `signoff/crossings.toml` | the band-pass corner crossings, used by `make crossings` with `signoff sim` only |

`signoff/*.limits.toml` are locked copies of the specification and never
change here. `signoff/primitives.toml` is written by `make config` from the
sweep in `layout/sweep.tcl`. The tiles that `layout/sweep.tcl` lists under
`merged` are signed off on their merged extraction from `make merged`.

The band-pass top cell has no layout yet, so its rows are held on the
schematic and stand in `signoff/pending` for their extracted items
(doc/bandpass.rst). Its subcells are drawn from `sizing/bandpass.sizes` by
`layout/bandpass/build.tcl`. Those drawn so far are [[cell]]s of
`signoff/bandpass.toml` with a layout, each signed off in DRC, LVS and
extraction and simulated on its merged extraction from `make merged`. A
subcell added there needs its `merged_CELL` entry in [vars] and `extracted =
"$merged_CELL"`, and `make merged` and `make area` take it from that list.

## 3. Schematics

The band-pass schematics are xschem files under `xschem/`, written by
`xschem/draw.tcl` from `sizing/bandpass.sizes`. To open one, run
`xschem --rcfile xschem/xschemrc xschem/bandpass.sch` from the project root
with `PDK_ROOT` and `PDK` set, and descend into the cells with `e`. The
testbenches are `xschem/*_tb.sch`; their ngspice control scripts are
`benches/*.ctl`. The cmloop bench is a command, `benches/cmloop.tcl`, which
breaks each common-mode loop in a copy of the netlist that sign-off supplies.
The tail bench is written as a deck by `benches/tail.tcl` from the sizes
file, because it instantiates the reference and the tail cells by name. The
tail arrays' dummies sit on their gate line, so the sizing script writes them
into the sizes file as MDUMMY rows, and the schematic holds them.

## 4. Tools

The flow needs these tools on the PATH and the sky130A kit under `PDK_ROOT`
(default `/opt/pdk`).

| Tool      | Use                                          |
|-----------|----------------------------------------------|
| signoff   | sign-off (required)                          |
| magic     | layout generators, DRC and extraction        |
| netgen    | LVS                                          |
| ngspice   | benches                                      |
| klayout   | DRC deck                                     |
| xschem    | schematics and testbenches                   |
| tclsh     | generators, tests (with tcllib)              |

## 5. Folders

The folders are listed below.

| Folder              | Contents                                                |
|---------------------|---------------------------------------------------------|
| layout/primitives/  | the Magic Tcl primitive library                         |
| layout/             | the sweep list, its Magic build, the configuration writer, the merge of extracted netlists and the area budget |
| layout/bandpass/    | the band-pass subcells drawn from the sizes file, and their Magic build |
| xschem/             | band-pass schematics, symbols and testbenches           |
| benches/            | testbench writers and ngspice control scripts           |
| sizing/             | the gm/ID tables, width queries, block sizes and the sizes check |
| signoff/            | configurations, locked limits and the open rows         |
| tests/              | unit tests; tests/cases/ for own inputs                 |
| doc/                | datasheets and the design review table                  |
| build/              | everything generated (ignored)                          |
