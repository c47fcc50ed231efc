# aucell

aucell is a sizing tool for a 6T SRAM bitcell on the sky130 process, with the kit's sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 models at 1.8 V. It draws the cell, its read-assist word-line driver and its column circuit with gdstk, and it proves the answer with ngspice through the sign-off command `signoff`.

## What is built

The sizing lives in `design/sizing.toml`. From it aucell draws the cell `sram6t_cell`, its 2x2 tile `sram6t_tile2x2` (four cells mirrored in both directions), the column of 16 rows `sram6t_column16` (eight tiles stacked), the read-assist word-line driver `sram6t_wldrv` (one row high), the column circuit `sram6t_colckt` (precharge, equaliser and write pull-downs, one column wide), the 16 x 16 array `sram6t_array16x16` with a driver on each row and a column circuit under each column (doc/array.rst), and the schematics of all six. `aucell size` searches for the least cell that meets a margin target, with the read-assist level that goes with it, and checks its answer with mismatch and a second simulation on its own drawn views (doc/optimiser.rst).

Every size lies on the 5 nm grid and within the bounds below, which `aucell.sizing` holds with their reasons. A sizing outside them is refused with one line that names the key, the value and the bound.

| sizes | least | largest |
|---|---|---|
| cell widths wn, wp, wa | 0.42 um | 3.0 um |
| cell lengths ln, lp, la | 0.15 um | 1.0 um |
| driver and column widths | 0.42 um | 5.0 um |
| driver and column lengths | 0.15 um | 2.0 um |

The least width is the kit's difftap.2 outside standard-cell areas, and the least length is the models' smallest bin. A cell device at its largest size already takes about the specification's 15 um2 of cell area. The driver and column generators also refuse, with their own one-line message, a size that does not fit the row or column pitch.

The butterfly bench measures the hold and read static noise margins, the write noise margin and the word-line level on the extracted cell and driver. Its deck is rendered from `templates/butterfly.sp.j2` into `benches/`, and signoff runs `aucell.snm` on the curves that it writes. The write bench (`benches/write.sp`, read by `aucell.write`) measures the write trip and WLVM. The srrv bench is the command `aucell.srrv`, which bisects the cell supply on the read butterfly and renders each step's deck from `templates/srrv.sp.j2`. The column bench (`benches/column.sp`, read by `aucell.column`) reads one cell on a bit-line pair of 16 rows with the column circuit at its foot, and gives the bit-line differential at the strobe and the read delay. The leakage bench (`benches/leakage.sp`) gives the hold leakage of one cell and the part of each off device. The qcrit bench is also a command, `aucell.qcrit`, which bisects on the charge of a current pulse and renders each step's deck from `templates/qcrit.sp.j2`. doc/benches.rst describes all six, and doc/column.rst the column circuit.

aucell runs its own simulations in the batch form of the templates. Each such deck loads the corner's models once and repeats its analysis for every candidate sizing with `alterparam` and `reset`. On it rest the hand models of the trip point, V_READ and the subthreshold leakage, which `aucell hand` fits and sets beside ngspice (doc/hand_models.rst).

The pattern bench (`benches/pattern.sp`, read by `aucell.pattern`) writes and reads the corner words of the extracted 16 x 16 array in 16 cycles, which `templates/pattern.toml` defines, and counts the wrong bits. `make pattern-corners` runs it at all eleven corners outside CI and writes the table of doc/pattern.rst. The droop bench is not built yet and is listed in `signoff/pending`.

## Requirements

| tool | used for |
|---|---|
| Python 3.11 or newer | aucell itself, in a virtualenv in `.venv` |
| ngspice 45 | simulation |
| Magic | DRC and extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck, and pictures |
| `signoff` | the sign-off run, required: only a run whose last line is SIGNOFF PASS is signed off |

PDK_ROOT must point at the installed kit, with sky130A in it. The Python packages are distributed (Dask), gdstk, jinja2, klayout (KLayout's standalone Python module, for our latch-up and implant checks), matplotlib, numpy, optuna, scipy, tomli-w and tqdm, with pytest for the tests. Note that tomli-w is only used to write TOML, because Python 3.11 reads TOML with its own tomllib.

## Use

Two commands set up and check the project. Both must be run from the project root.

```
make run
make test
```

`make run` installs the Python environment in `.venv` and runs a short search on the default target, with 8 candidates screened, one run in full and 4 mismatch samples a corner. It draws the answer into `build/size-short/views/` and prints it, and leaves `design/sizing.toml` as it is. `make build` draws the committed sizing into `build/`.

`make test` installs the same environment, runs the unit tests, builds every layout and schematic into `build/`, runs our latch-up and implant checks on each drawn block (`make latchup` and `make implants`, below), judges the CR = 2 cell as a variant (below), runs `aucell mc column` (below), runs `signoff run signoff/sram6t.toml` whole and prints `signoff/pending`. A run is signed off only when the last signoff line is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` runs `make test` after it has checked the tools. Note that `signoff run` prints nothing while its checks run, which takes several minutes, and then prints its report at once.

The environment installs the command `aucell` as `.venv/bin/aucell`. `.venv/bin/aucell --help` lists its commands, `.venv/bin/aucell COMMAND --help` gives each option with its default, and `. .venv/bin/activate` puts it on PATH. The long commands print one progress line on standard error as each corner or job finishes, and their tables on standard output. Commands that simulate check first that ngspice is on PATH and that PDK_ROOT holds the kit.

Each command that runs benches into a run folder (`size --runs`, and the `--out` of `sweep wordline`, `sweep generator`, `sweep cr`, `peer`, `hand`, `ser`, `mc study` and `mc hand`) holds the lock file `aucell.lock` in it while it runs, and a second run into that folder is refused at once with one line that names it. Every command checks its output folders and the tools that it calls before it writes or runs anything. `aucell size` removes at its start only the folders `screen`, `views` and `full*` that an earlier search made and marked with a file `.aucell-run`, and stops when one of those names holds files without the marker, such as the runs of an older aucell, which must then be removed by hand. Ctrl-C (SIGINT), SIGTERM and SIGHUP stop a command with one line and the shell's status, 130 for Ctrl-C. aucell stops the ngspice and signoff runs that it started, which a signal sent with kill does not reach, releases the lock and leaves `design/sizing.toml`, or the `--out` file of `size`, as it was.

The commands share their parts. `aucell.bench_steps` holds the bench steps on candidate sizings at one corner, which the CR sweep, the search and the peer and SER studies call. `aucell.views` draws a sizing into a folder of its own, runs `signoff sim` on it as a variant and reads its run folders by one rule: `signoff sim` exits with 1 both when a run fails and when a figure misses its row, so a run folder is judged by its figures whatever that status, a run folder without a figure that its bench's `may_fail` does not name is refused, and any other status fails. The search, the CR sweep and the mismatch studies all read their runs that way. `aucell.fingers` holds the rule by which the driver's pull-up splits into fingers that fit the least row pitch, 1.550 um, and the schematic generator and the layout both read it without drawing the cell.

`aucell size` runs the search of doc/optimiser.rst and prints its answer: W and L of every device, CR and PR, V_WL at every corner, each margin at its worst corner with its bound, the mismatch figures, the second simulation and the counts of runs. It leaves `design/sizing.toml` as it is. With `--write` it replaces the file through a temporary file and a rename, so that an interrupted run leaves the old file whole. `--target read_snm=150,hold_snm=350` replaces the bounds that it names, in the search only. `--target cr2_read=off` leaves out the reference's criterion, so that the answer is the least cell that meets the specification's rows alone. A target that no candidate reaches exits with status 1 and prints the best figure of each row. `make size` runs the default search on every core, which took 24 minutes on this machine's 8 cores. `--scheduler ADDRESS` sends the search's runs to a Dask cluster that is already running, and the same seed gives the same answer. Note that the default target's answer is the cell of CR = 2 and that the committed least cell stays signed off, for the reasons that doc/optimiser.rst gives.

`aucell sweep wordline` runs the read butterfly on the cell schematic with the word line forced by a source, at ten levels from 1.0 V to VDD as in Fig. 8 of the reference, at every corner of the specification, and prints the read SNM as a table, with a mark where the butterfly has a middle stable point. The schematic is made from the sizing in the batch form of the deck, so the committed `cells/` are not read. Its folder is `build/sweep/wordline`, one run folder a worker, and `--corners`, `--sizing` (by default `design/sizing.toml`) and `--workers` change what it runs.

`aucell sweep generator` runs the study of the "Word-line level generator" note on schematics: the word line that a level generator and the driver drawing from its rail give at every corner, beside the level at which the cell reads like the cell of CR = 2 at full word line, the currents in each mode, and 40 mismatch samples of the word line at the corner where the two lie closest. Its folder is `build/sweep/generator`. `--samples 0` leaves the samples out. The generator is not part of the drawn array yet.

`aucell sweep cr` runs the study of the "Cell-ratio sweep" note: seven cells from CR = 1 to 2.5 at PR = 1 through the butterfly, write, srrv, column and leakage benches at every corner, with tables a corner, a summary at tt_room beside the reference's 65 nm trends, and the word-line level at which the CR = 1 cell reads like the CR = 2 cell at full word line. The read delay comes from the extracted cells. The sweep draws each point into `views/` of its folder and runs the column bench on it with `signoff sim`, so it also needs signoff on PATH. At CR = 1 and 2 it then sets the schematic figures beside signoff's benches on the extracted cells. It writes `cr.json` into its folder, `build/sweep/cr`, and `make cr-sweep` runs it whole with the views of every point (`make cr-views`) and the pictures. The whole sweep runs outside CI, and the unit tests run a short form.

`aucell ser` prints the soft-error model of Eqs. (1) to (3) of the reference against CR, with the coefficients of its Table I (65 nm values, context only) and, beside them, the same equation with the critical charges that the qcrit bench measures on sky130 at tt_room and sf_cold. The "Soft-error rate" note gives the tables.

`aucell hand` fits the hand models at every corner of the specification from operating points of single devices of `design/sizing.toml`, and prints the fitted parameters beside the trip point from `.dc`, V_READ from `.op` and the off currents of a cell in hold. Its folder is `build/hand`, one run folder a corner, and `--sizing`, `--corners` and `--workers` change what it runs.

`aucell mc column` runs the column bench with mismatch through `signoff sim`, 40 samples at ss_cold and at sf_cold by default, and prints the mean, the sigma and the mean minus 3 sigma of the bit-line differential at each corner. It exits non-zero when the mean minus 3 sigma is below 100 mV at any corner, and it reads every sample by its figure even when one below 100 mV makes `signoff sim` exit with 1. Beside it, it prints the mean, the sigma and the mean plus 3 sigma of the read delay of the same samples and their margin to the 2 ns strobe, which no row judges. signoff's own mismatch rows run at the typical corners only, and this check covers the cold corners where the read is weakest. `--corners` and `--samples` change what it runs, and `make mc-column` runs the default. signoff extracts the cells from `build/gds`, so `make build` must have drawn them first, and the command says so in one line when they are missing. `--views FOLDER` takes the cells of another sizing from a folder that `aucell draw --out FOLDER` wrote instead, judges them as a variant, and keeps the runs in `FOLDER/mc_column`. `--workers` sets how many runs signoff starts at once (its `-j`), by default one a core that the process may use.

`make mc` runs the long Monte Carlo of the "Monte Carlo" note outside CI: `aucell mc study` with 500 samples of the read SNM, SRRV and bit-line differential through `signoff sim`, the histograms, and `aucell mc hand` with 200 samples of the hand deck's trip point and V_READ. It takes about an hour on this machine's 8 cores.

`aucell check latchup GDS CELL` checks the kit's latch-up rules LU.2 and LU.3 on a drawn block with KLayout. It prints the n-diffusion that lies farthest from a p-tap and the p-diffusion that lies farthest from an n-tap, each with its place and its distance along the shortest path that stays outside n-well for LU.2 and inside it for LU.3, and exits with status 1 when either lies 15.0 um or more away, no path leads to a tap of its kind, or it has no tap of its kind. `make latchup` runs it on the six drawn blocks, and the "Latch-up taps" note describes it.

`aucell check implants GDS CELL` checks the kit's implant enclosure rules psd.5a and nsd.5a on a drawn block with KLayout. It prints, for each implant, the count of diffusions and taps under it, the count of edges that it encloses by less than 0.125 um and the least enclosure with its place. It exits with status 1 when an edge is enclosed by less, a part of a diffusion or tap lies outside its implant, or a diffusion or tap lies under no implant. `make implants` runs it on the six drawn blocks, and the "Implant enclosure" note describes it.

`aucell peer` runs the kit's SRAM bitcell `sky130_fd_bd_sram__openram_dp_cell` beside ours through the batch forms of the butterfly, write, srrv, leakage and qcrit benches at every corner, and prints both side by side. It reads the bitcell from the kit's macro netlist under PDK_ROOT at run time, so no file of it is in the project. It is a comparison only and is never signed off or gated. `make peer` runs it on every core into `build/peer`, and the "Peer bitcell" note gives its tables.

`aucell plot butterfly --corner CORNER` draws the hold, read and write butterflies of one corner from the curves that the butterfly bench left in `build/signoff/sram6t/spec/butterfly/CORNER` after `signoff run`, with the largest square of each lobe and the WNM square marked. The picture goes to `build/plot/butterfly_CORNER.png`. The corner is read from the first line of the deck that signoff left in the run folder, so `--folder` alone names another run of the bench. A `--corner` that differs from the folder's is refused, and so is a folder of aucell's batch-form curves. `--out` writes a new picture or replaces one that `aucell plot` wrote, which carries a text chunk that marks it, through a temporary file and a rename. Any other file at that path is left as it is and the command exits with status 2. A whole `signoff run` is not needed for one corner. `signoff sim signoff/sram6t.toml butterfly --corner tt_room --samples 0 -j 1` runs the bench alone after `make build`, and `--folder build/signoff/sram6t.sim.butterfly/spec/butterfly/tt_room` then names its run folder.

A sizing other than `design/sizing.toml` is judged by signoff as a variant of the configuration. It is drawn into a folder of its own with `aucell draw --sizing FILE --out build/NAME`, and `signoff run signoff/sram6t.toml --only drc,lvs,pex -D variant=-NAME -D build=build/NAME -D schematics=build/NAME/cells` judges it and reports into `build/signoff/sram6t-NAME`. `make cr-views` does this for every sizing in `tests/cases/sizing/`, the seven of the CR sweep and three others that reach the largest cell sizes and the halved pull-down, and `make cr2-views` for CR = 2 alone.

`make bench` times the hand deck at tt_room for 20 candidates, one ngspice process a candidate with the kit's `.lib` call against one batch deck, and fails when the two ways give different figures. It prints both times and their ratio, and `doc/performance.rst` gives a run of it. `make search-bench` does the same for the four decks of the search's screen at sf_cold, and also prints the time of the model loads and the floor of each deck. `make array-timing` draws the array, runs signoff's drc, lvs and pex on it, and times one write and one read of a word on the extracted array at tt_room with `scripts/array_timing.py`, from which "Performance", section Array, plans the pattern bench.

Some unit tests run ngspice or Magic. A test that fails on a known weakness of the design stays in as a listed miss, marked `xfail` with its reason, and the same case is listed in `signoff/pending`. pytest prints it as XFAIL, and it does not fail the run. After a change to the cell or to the butterfly or srrv template, `.venv/bin/python scripts/snm_cases.py` rewrites the bench curves that the extractor's tests read from `tests/cases/snm`.

The schematics in `cells/` and the bench decks in `benches/` are generated and committed. After a change to the sizing or a template they are rewritten with `make netlists`, which names both folders on purpose. Unit tests and signoff's rebuilt check hold them equal to a fresh render. `aucell netlists` and `aucell benches` alone write into `build/cells` and `build/benches`. `make picture` draws `doc/sram6t_cell.png`, `doc/sram6t_wldrv.png`, `doc/sram6t_colckt.png` and `doc/sram6t_array16x16.png` with KLayout, and `make clean` removes `build/`.

## Known issues

signoff's drc does not judge psd.5a or nsd.5a, since the kit's KLayout deck has no implant enclosure rule and Magic draws the implants anew around its device layers. Our implant check stands in for both rules in `make test`. A KLayout run with the psd rules on commit 0506ebf found psdm enclosing the cell's p-taps by 0 um at every outer edge (`sram6t:drc:sram6t_cell/psd.5a` and the same item of `sram6t_tile2x2`, `sram6t_column16` and `sram6t_array16x16`, for the committed sizing and for every variant that the run judged). Each p-tap now lies inside the cell's edge ("Bitcell layout", section Taps), and our check finds no short edge in any block of the committed sizing or of the sizings in `tests/cases/sizing`.

## Folders

| folder | holds |
|---|---|
| `aucell/` | the Python package |
| `cells/` | schematics (generated from the sizing) |
| `templates/` | Jinja2 templates of the bench decks |
| `benches/` | signoff decks rendered from the templates (generated) |
| `design/` | the sizing |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | unit tests, with their own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `scripts/` | helper scripts, such as the KLayout picture script |
| `doc/` | design notes |
| `build/` | layouts, schematics and sign-off output, never committed |
