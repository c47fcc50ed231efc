PYTHON ?= .venv/bin/python

.PHONY: env run size netlists build latchup implants unit cr-views cr2-views cr-figures cr-sweep mc-column mc signoff test peer bench search-bench array-timing picture doc-pictures pattern-corners clean

env:
	[ -x .venv/bin/python ] || python3 -m venv .venv
	$(PYTHON) -m pip install -q -e '.[test]'

# A short search on the default target, which draws its answer into build/size-short/views and
# leaves design/sizing.toml as it is.
run: env
	$(PYTHON) -m aucell.cli size --screened 8 --full 1 --mc-samples 4 --runs build/size-short

# The default search, printed. aucell size --write replaces design/sizing.toml with its answer.
size: env
	$(PYTHON) -m aucell.cli size --workers $(shell nproc) --runs build/size

netlists:
	$(PYTHON) -m aucell.cli netlists --out cells
	$(PYTHON) -m aucell.cli benches --out benches

build: env
	$(PYTHON) -m aucell.cli draw --out build
	$(PYTHON) -m aucell.cli benches --out build/benches

BLOCKS = sram6t_cell sram6t_tile2x2 sram6t_column16 sram6t_wldrv sram6t_colckt sram6t_array16x16

# LU.2 and LU.3 by our own check, since extraction cannot see how far a tap lies ("Latch-up taps").
latchup: build
	status=0; for block in $(BLOCKS); do \
	$(PYTHON) -m aucell.cli check latchup build/gds/$$block.gds $$block || status=1; done; exit $$status

# psd.5a and nsd.5a by our own check, since neither of signoff's DRC runs has them ("Implant enclosure").
implants: build
	status=0; for block in $(BLOCKS); do \
	$(PYTHON) -m aucell.cli check implants build/gds/$$block.gds $$block || status=1; done; exit $$status

# Two workers, and the tests that read one module-scoped run on one of them (tests/conftest.py).
unit: env
	$(PYTHON) -m pytest -q tests -n 2 --dist loadgroup

# The CR sweep's points at PR = 1 and the other sizings of tests/cases/sizing, each drawn into
# build/cr/NAME and judged by signoff as the variant sram6t-NAME, whose report goes to
# build/signoff/sram6t-NAME.
CR_POINTS = cr1_00 cr1_25 cr1_50 cr1_75 cr2_00 cr2_25 cr2_50
VIEW_SIZINGS = $(CR_POINTS) halved_pulldown_length largest_cell widest_cell

define cr_view
$(PYTHON) -m aucell.cli draw --sizing tests/cases/sizing/$(1).toml --out build/cr/$(1) && \
signoff run signoff/sram6t.toml --only drc,lvs,pex -D variant=-$(1) -D build=build/cr/$(1) -D schematics=build/cr/$(1)/cells
endef

# Every sizing is judged, and the target fails after the last if any failed.
cr-views: env
	status=0; for point in $(VIEW_SIZINGS); do $(call cr_view,$$point) || status=1; done; exit $$status

cr2-views: env
	$(call cr_view,cr2_00)

# The cell-ratio sweep at every corner on three workers, and the pictures of doc/cr_sweep.rst.
cr-figures: env
	$(PYTHON) -m aucell.cli sweep cr --workers 3 --out build/sweep/cr
	$(PYTHON) scripts/cr_plots.py build/sweep/cr/cr.json doc

# The whole study outside CI: the views of every point, then the figures.
cr-sweep: cr-views cr-figures

# The read's mismatch check at the cold corners, which signoff's sample rows do not reach (case S3).
mc-column: build
	$(PYTHON) -m aucell.cli mc column --corners ss_cold,sf_cold --samples 40

# 500 mismatch samples of the read SNM, SRRV and bit-line differential rows, SRRV at full word line,
# and 200 of the hand deck's trip point and V_READ, with the histograms of doc/monte_carlo.rst.
# It runs outside CI, one signoff run at a time on every core that taskset leaves it.
mc: env
	$(PYTHON) -m aucell.cli mc study --samples 500 --out build/mc
	$(PYTHON) scripts/mc_plots.py build/mc/mc.json doc
	$(PYTHON) -m aucell.cli mc hand --samples 200 --out build/mc/hand

signoff:
	signoff run signoff/sram6t.toml

# The pending list is printed even when signoff fails, and its status is kept.
test: unit build latchup implants cr2-views mc-column
	@echo "signoff runs every check now and prints nothing until its report, several minutes later"
	signoff run signoff/sram6t.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

# The pattern bench at all eleven corners, outside CI, and its table for doc/pattern.rst. The
# table is written even when a corner misses its row, and the target then fails.
PATTERN_RUNS = build/signoff/sram6t.sim.pattern/spec/pattern
ALL_CORNERS = $(shell $(PYTHON) -c "from aucell import corners; print(','.join(corners.load()))")

pattern-corners: build
	signoff sim signoff/sram6t.toml pattern --corner $(ALL_CORNERS) --samples 0 -j $(shell nproc); status=$$?; \
	$(PYTHON) scripts/pattern_table.py $(PATTERN_RUNS) doc/pattern_corners.rst \
	  --run "make pattern-corners at commit $$(git rev-parse --short HEAD)" || status=1; exit $$status

# The kit's SRAM bitcell beside ours, outside CI and for comparison only.
peer: env
	$(PYTHON) -m aucell.cli peer --workers $(shell nproc) --out build/peer

bench: env
	$(PYTHON) -m aucell.benchmark

search-bench: env
	$(PYTHON) -m aucell.search_bench

# The array drawn, checked and extracted as its own variant, then one write and one read of row 0
# on the extracted array at tt_room, timed ("Performance", section Array).
array-timing: env
	$(PYTHON) -m aucell.cli draw --out build/array_timing
	signoff run signoff/sram6t.toml --only drc,lvs,pex -D variant=-array_timing \
	  -D build=build/array_timing -D schematics=build/array_timing/cells
	$(PYTHON) scripts/array_timing.py build/signoff/sram6t-array_timing/netlists/sram6t_array16x16.spice \
	  build/array_timing/tt_room

picture: build
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_cell.gds -rd cell=sram6t_cell -rd png=doc/sram6t_cell.png
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_wldrv.gds -rd cell=sram6t_wldrv -rd png=doc/sram6t_wldrv.png
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_colckt.gds -rd cell=sram6t_colckt -rd png=doc/sram6t_colckt.png
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_array16x16.gds -rd cell=sram6t_array16x16 -rd png=doc/sram6t_array16x16.png -rd width=1200 -rd texts=0

# The assist window of "Optimiser", the floor plan of "16 x 16 array" and the butterflies of
# "Peer bitcell". Their simulations run on one ngspice thread and take about a minute.
doc-pictures: env
	$(PYTHON) scripts/assist_window.py points build/pictures/assist_window.json
	$(PYTHON) scripts/assist_window.py plot build/pictures/assist_window.json doc/assist_window.png
	$(PYTHON) scripts/array_plan.py doc/array_plan.png
	$(PYTHON) -m aucell.cli peer --corners tt_room --workers 1 --out build/peer_pictures
	$(PYTHON) scripts/peer_butterflies.py build/peer_pictures tt_room doc/peer_butterflies.png

clean:
	rm -rf build
