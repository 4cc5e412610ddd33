PYTHON := build/venv/bin/python
ODLET := $(PYTHON) -m odlet
SIGNOFF := signoff

.PHONY: all venv build resolve test check signoff clean

all: build

venv: build/venv/installed

build/venv/installed: requirements.txt
	python3.11 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gds and lef of every committed cell
build: venv
	$(ODLET) build
	$(ODLET) site build/site/odlet_site.lef

# every cell solved again from its template, for the rebuilt check
resolve: venv
	$(ODLET) gen inv --drive 1 --out build/cells
	$(ODLET) gen tap --out build/cells

test: venv
	$(PYTHON) -m pytest -q tests

signoff: build resolve
	$(SIGNOFF) run signoff/odlet.toml

check: build resolve
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build/gds build/lef build/site build/cells build/signoff build/extracted
