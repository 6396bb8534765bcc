# LODICA

LODICA (Loop-Oriented Design of Integrated Capacitive Amplifiers) is a Tcl package that sizes switched-capacitor sensor front ends on IHP SG13G2. It turns the published analysis of the over-sampling successive-approximation (OSSA) charge amplifier into procs, sweeps its own gm/ID tables at each corner with ngspice, and writes device sizes into xschem schematics. The cells are drawn in Magic from the same size dictionary and signed off with `signoff`.

The first block is the OSSA capacitance-to-voltage converter of a duty-cycled MEMS accelerometer. Its amplifier cell `ossa_amp` and its clock generator `ossa_clkgen` are built, laid out and meet their rows (`doc/amplifier.rst`, `doc/clkgen.rst`). The top cell `ossa` with its switch network, references and input common-mode loop exists as a sized schematic and is judged on it by the transfer bench (`doc/ossa.rst`); its layout, the remaining benches, the charge pump and the hand-over views are listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | sweeps the gm/ID tables, sizes the amplifier, the capacitor network and the clock generator from `designs/ossa.tcl`, writes the sized schematics, netlists them with xschem and draws the layouts in Magic (all under `build/`) |
| `make check` | the test command: `make`, then `signoff run signoff/ossa.toml`, then the tcltest suites (`tests/all.tcl`) |
| `make draw-top` | redraws the committed schematics of the top cell `ossa` and its new cells, and the symbols of every sub-cell, from `lodica/top.tcl`, after a change of their devices |
| `make draw-clkgen` | redraws `xschem/ossa_clkgen.sch` from the clock generator's gate list in `lodica/clkgen.tcl`, after a change of the gates |
| `make clkgen-reading` | runs the clkgen bench at tt on the extracted clock generator and reads its edges from the written waveform (`doc/clkgen.rst`); not part of `make check` |
| `make transfer-variants` | runs the transfer bench twice on the schematic of `ossa`, with the sampling loads switched by CLK at tt and with the wake counter preset at slow_cold (`doc/ossa.rst`); not part of `make check` |
| `make study-loop` | runs the reduced bench of the input common-mode loop (`benches/study/loop.tcl`: the schematic netlists of `ossa_loop` and `ossa_references` with ideal phases) at three corners and 0.5, 2.2 and 4 pF and prints VA,cm, its least value in Phi2, the greatest V(B), VK2 and the period from which VA,cm stays within 2 mV (`doc/ossa.rst`); `JOBS` runs side by side; not part of `make check` |
| `make study-amplifier` | runs the amplifier study of `doc/amplifier.rst` (the folded cascode against the telescopic rival in `benches/study/`, the TG, VOCM and input-length sweeps and the input capacitance) on the schematic netlists and prints its tables; `JOBS` (default 2) runs go side by side; not part of `make check` |

After `make`, `tclsh lodica/lodica clkgen size` prints the clock generator's loads, line delays and leakage sum, `tclsh lodica/lodica predict ossa --corner tt` prints LODICA's predicted gain error of the held output at a corner, and `tclsh lodica/lodica budget ossa` the budget of `doc/ossa_analysis.rst` at every corner.

`.ci/run` installs Tcl and tcllib when they are missing, checks that the tools below are on PATH, runs `make check` with an xschem folder in HOME, prints `signoff/pending`, and fails when sign-off says FAIL or a test fails.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib | LODICA, tests |
| ngspice 45 | gm/ID sweeps and benches, with the kit's `.spiceinit` |
| xschem | netlists of the sized schematics |
| Magic | layout, with the kit's tech file and device generators |
| KLayout, Netgen | used by `signoff` for DRC and LVS |
| `signoff` | the sign-off command of this machine (`signoff help`) |

Sign-off is `signoff run signoff/ossa.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows of the specification are still open it ends in `SIGNOFF OPEN`, and every open row stands in `signoff/pending` with its reason. The locked limits in `signoff/*.limits.toml` are copies and are never edited.

## Layout of the repository

| folder | contents |
|---|---|
| `lodica/` | the package (`package require lodica`) and its front end `lodica/lodica` |
| `designs/` | the specifications LODICA sizes from |
| `xschem/` | schematics, with the sizes written in by LODICA |
| `layout/` | Magic scripts that draw each cell |
| `benches/` | ngspice decks; `study/` holds the amplifier study and its telescopic rival |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tcltest suites, `cases/` (own inputs), `fixtures/`, `faults/`, `misses` (listed misses) |
| `doc/` | design notes |
