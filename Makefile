# mosaic-warden: build every listed cell's views, then sign off

CELLS := $(shell python3 -c 'import tomllib; print(*tomllib.load(open("signoff/mosaic.toml", "rb"))["library"]["cells"])')
CORNERS := $(shell python3 -c 'import tomllib; print(*[c["name"] for c in tomllib.load(open("signoff/mosaic.limits.toml", "rb"))["corner"]])')
VENV := .venv
PYTHON := $(VENV)/bin/python
MOSAIC := $(VENV)/bin/mosaic-warden

.PHONY: all views gds lef extracted lib verilog signoff test venv clean

all: views lib verilog datasheets block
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
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/cell.toml src/mosaic_warden/tech.py src/mosaic_warden/build.py $$(wildcard src/mosaic_warden/pcells/*.py) | venv
	$(MOSAIC) gds $*

build/lef/%.lef: build/gds/%.gds magic/lef.tcl | venv
	$(MOSAIC) lef $*

# characterisation: one ngspice process for each cell and corner
CHARACTERISER := $(wildcard src/mosaic_warden/characterise/*.py) src/mosaic_warden/config.py

extracted: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/mosaic.toml
	signoff extract signoff/mosaic.toml $*

# the kit's counterparts, extracted from the kit's own layout
build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/mosaic.toml sky130_fd_sc_hd__$*

lib: $(CORNERS:%=build/lib/mosaic_warden__%.lib)

define corner_rules
build/characterise/$(1)/%.json: build/extracted/%.spice cells/$$$$*/cell.toml $(CHARACTERISER) | venv
	$(MOSAIC) characterise $$* $(1)

build/lib/mosaic_warden__$(1).lib: $(CELLS:%=build/characterise/$(1)/%.json) $(CELLS:%=build/lef/%.lef)
	$(MOSAIC) liberty $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

verilog: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: build/lib/mosaic_warden__tt_025C_1v80.lib cells/$$*/$$*.v | venv
	$(MOSAIC) specify $*

signoff:
	signoff run signoff/mosaic.toml

# the second-deck tests compare the built Liberty with their own decks
test: venv lib
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

include mk/datasheets.mk
-include block/block.mk
