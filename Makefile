# python -m runs the package of the tree it is started in, which signoff's fault
# copies need, because the installed odlet command reaches the original tree
PYTHON := build/venv/bin/python
ODLET := $(PYTHON) -m odlet
SIGNOFF := signoff
TESTS = $(PYTHON) -m pytest -q tests
SIGNOFF_RUN = $(SIGNOFF) run signoff/odlet.toml

.PHONY: all venv build extract char views resolve prove place block test check signoff clean bench-char budget

all: build extract char

venv: build/venv/installed

# the pinned packages, then odlet itself as an editable install with its command
build/venv/installed: requirements.txt pyproject.toml
	python3.11 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	build/venv/bin/pip install --quiet --disable-pip-version-check --no-deps --no-build-isolation -e .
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
	$(ODLET) gen inv --drive 4 --out build/cells
	$(ODLET) gen buf --drive 2 --out build/cells
	$(ODLET) gen oai --groups 2,1,1 --drive 1 --out build/cells
	$(ODLET) gen aoi --groups 2,2 --drive 2 --out build/cells
	$(ODLET) gen psc --wp-off 4 --wn-on 0.5 --l-on 0.5 --out build/cells

# z3's proof of every committed width, beside CP-SAT's in resolve
prove: venv
	$(ODLET) prove --solver z3

# the flow's netlist, rows and tap pitch, by default those of the detector fragment
BLOCK_NETLIST := block/detector.v
BLOCK_TOP := detector
BLOCK_ROWS := 6
BLOCK_ROW_SITES := 80
BLOCK_TAP_PITCH := 32
BLOCK_OUT := build/block
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# any netlist of odlet cells, placed and routed, merged with the cells' GDS
define place_block
	mkdir -p $(BLOCK_OUT)
	BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_TOP=$(BLOCK_TOP) BLOCK_ROWS=$(BLOCK_ROWS) \
	  BLOCK_ROW_SITES=$(BLOCK_ROW_SITES) BLOCK_TAP_PITCH=$(BLOCK_TAP_PITCH) BLOCK_OUT=$(BLOCK_OUT) \
	  ODLET_POWER_STRAP=$$($(PYTHON) -c "from odlet import rules; print(rules.POWER_STRAP_WIDTH)") \
	  openroad -exit -no_init -threads 1 -log $(BLOCK_OUT)/flow.log block/flow.tcl > /dev/null
	$(PYTHON) block/merge.py $(BLOCK_OUT)/$(BLOCK_TOP).def $(BLOCK_OUT)/$(BLOCK_TOP).gds \
	  --top $(BLOCK_TOP) --lef $(KIT_LEF) lef/odlet_site.lef cells/*/*.lef --gds build/gds/*.gds
	$(ODLET) picture $(BLOCK_OUT)/$(BLOCK_TOP).gds $(BLOCK_OUT)/$(BLOCK_TOP).png
endef

place: build
	$(place_block)

# the detector fragment, which must use every row cell
block: build
	$(PYTHON) block/uses.py signoff/odlet.toml --netlist $(BLOCK_NETLIST)
	$(place_block)
	$(PYTHON) block/uses.py signoff/odlet.toml --def $(BLOCK_OUT)/$(BLOCK_TOP).def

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
