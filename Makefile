PYTHON := build/venv/bin/python
ODLET := $(PYTHON) -m odlet
SIGNOFF := signoff
TESTS = $(PYTHON) -m pytest -q tests
SIGNOFF_RUN = $(SIGNOFF) run signoff/odlet.toml

.PHONY: all venv build extract char views resolve prove test check signoff clean bench-char budget

all: build extract char

venv: build/venv/installed

build/venv/installed: requirements.txt
	python3.11 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gds and lef of every committed cell
build: venv
	$(ODLET) build
	$(ODLET) site build/site/odlet_site.lef

# netlists with parasitics, as signoff simulates them
extract: build
	$(SIGNOFF) extract signoff/odlet.toml

# liberty and verilog of every cell at both corners
char: extract
	$(ODLET) char --corner typ,slow

# copy the characterised views over the committed ones
views: char
	for folder in build/char/odlet_*; do cp $$folder/* cells/$$(basename $$folder)/; done

# every cell solved again from its template, for the rebuilt check
resolve: venv
	$(ODLET) gen inv --drive 1 --out build/cells
	$(ODLET) gen tap --out build/cells
	$(ODLET) gen fill --out build/cells
	$(ODLET) gen nand --inputs 4 --drive 1 --out build/cells
	$(ODLET) gen nor --inputs 4 --drive 1 --out build/cells
	$(ODLET) gen aoi --groups 2,1 --drive 1 --out build/cells

# z3's proof of every committed width, beside CP-SAT's in resolve
prove: venv
	$(ODLET) prove --solver z3

test: venv
	$(TESTS)

signoff: all resolve
	$(SIGNOFF_RUN)

check: all resolve prove
	$(TESTS)
	$(SIGNOFF_RUN)

# looped against one ngspice run per table point
bench-char: extract
	$(PYTHON) benches/char_speed.py

# seconds of each stage of check, from a clean build
budget: venv
	$(PYTHON) benches/budget.py --make "$(MAKE)"

clean:
	rm -rf build/gds build/lef build/site build/cells build/signoff build/extracted build/char
