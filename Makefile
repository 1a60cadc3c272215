# mosaic-warden: build every listed cell's views, then sign off

CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/mosaic.toml", "rb"))["library"]["cells"])')
VENV := .venv
PYTHON := $(VENV)/bin/python
MOSAIC := $(VENV)/bin/mosaic-warden

.PHONY: all views gds lef signoff test venv clean

all: views
	signoff run signoff/mosaic.toml

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

views: gds lef

gds: $(CELLS:%=build/gds/%.gds)

lef: $(CELLS:%=build/lef/%.lef)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/cell.toml $$(wildcard src/mosaic_warden/*.py src/mosaic_warden/pcells/*.py) | venv
	$(MOSAIC) gds $*

build/lef/%.lef: build/gds/%.gds magic/lef.tcl | venv
	$(MOSAIC) lef $*

signoff:
	signoff run signoff/mosaic.toml

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
