PYTHON ?= .venv/bin/python

.PHONY: env run netlists build unit mc-column signoff test bench picture clean

env:
	[ -x .venv/bin/python ] || python3 -m venv .venv
	$(PYTHON) -m pip install -q -e '.[test]'

run: env
	$(PYTHON) -m aucell.cli draw

netlists:
	$(PYTHON) -m aucell.cli netlists --out cells
	$(PYTHON) -m aucell.cli benches --out benches

build: env
	$(PYTHON) -m aucell.cli draw --out build
	$(PYTHON) -m aucell.cli benches --out build/benches

unit: env
	$(PYTHON) -m pytest -q tests

# The read's mismatch check at the cold corners, which signoff's sample rows do not reach (case S3).
mc-column: env
	$(PYTHON) -m aucell.cli mc column --corners ss_cold,sf_cold --samples 40

signoff:
	signoff run signoff/sram6t.toml

# The pending list is printed even when signoff fails, and its status is kept.
test: unit build mc-column
	@echo "signoff runs every check now and prints nothing until its report, several minutes later"
	signoff run signoff/sram6t.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

bench: env
	$(PYTHON) -m aucell.benchmark

picture: build
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_cell.gds -rd cell=sram6t_cell -rd png=doc/sram6t_cell.png
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_wldrv.gds -rd cell=sram6t_wldrv -rd png=doc/sram6t_wldrv.png
	klayout -zz -r scripts/picture.py -rd gds=build/gds/sram6t_colckt.gds -rd cell=sram6t_colckt -rd png=doc/sram6t_colckt.png

clean:
	rm -rf build
