PYTHON := build/venv/bin/python
ODLET := $(PYTHON) -m odlet
SIGNOFF := signoff
TESTS = $(PYTHON) -m pytest -q tests
SIGNOFF_RUN = $(SIGNOFF) run signoff/odlet.toml

.PHONY: all venv build extract char views resolve prove block test check signoff clean bench-char budget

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
	$(ODLET) gen tie --out build/cells
	$(ODLET) gen nand --inputs 4 --drive 1 --out build/cells
	$(ODLET) gen nor --inputs 4 --drive 1 --out build/cells
	$(ODLET) gen aoi --groups 2,1 --drive 1 --out build/cells

# z3's proof of every committed width, beside CP-SAT's in resolve
prove: venv
	$(ODLET) prove --solver z3

# the detector fragment, placed and routed, merged with the cells' GDS
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
block: build
	mkdir -p build/block
	$(PYTHON) block/uses.py signoff/odlet.toml --netlist block/detector.v
	ODLET_POWER_STRAP=$$($(PYTHON) -c "from odlet import rules; print(rules.POWER_STRAP_WIDTH)") \
	  openroad -exit -no_init -threads 1 -log build/block/flow.log block/detector.tcl > /dev/null
	$(PYTHON) block/uses.py signoff/odlet.toml --def build/block/detector.def
	$(PYTHON) block/merge.py build/block/detector.def build/block/detector.gds \
	  --lef $(KIT_LEF) lef/odlet_site.lef cells/*/*.lef --gds build/gds/*.gds
	$(ODLET) picture build/block/detector.gds build/block/detector.png

test: venv
	$(TESTS)

signoff: all resolve block
	$(SIGNOFF_RUN)

check: all resolve prove block
	$(TESTS)
	$(SIGNOFF_RUN)

# looped against one ngspice run per table point
bench-char: extract
	$(PYTHON) benches/char_speed.py

# seconds of each stage of check, from a clean build
budget: venv
	$(PYTHON) benches/budget.py --make "$(MAKE)"

clean:
	rm -rf build/gds build/lef build/site build/cells build/signoff build/extracted build/char build/block
