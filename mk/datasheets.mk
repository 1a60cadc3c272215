# Side-by-side bench against the kit cells and the datasheets built on it

DATASHEET_CORNER := tt_025C_1v80
counterpart = $(shell python3 -c 'import tomllib; print(tomllib.load(open("cells/$(1)/cell.toml", "rb"))["counterpart"])')
compared = $(shell python3 -c 'import tomllib; print(*tomllib.load(open("cells/$(1)/cell.toml", "rb")).get("compare_with", []))')
beside = $(foreach other,$(call compared,$(1)),build/compare/$(other)__$(DATASHEET_CORNER).json cells/$(other)/cell.toml cells/$(other)/$(other).cdl)

.PHONY: datasheets

datasheets: $(CELLS:%=build/datasheets/%/datasheet.md)

.SECONDEXPANSION:
build/compare/%__$(DATASHEET_CORNER).json: build/extracted/%.spice build/extracted/$$(call counterpart,$$*).spice cells/%/cell.toml src/mosaic_warden/compare.py | venv
	$(PYTHON) -m mosaic_warden.compare $* --corner $(DATASHEET_CORNER)

# the cells named in compare_with are read from their own bench results
build/datasheets/%/datasheet.md: build/compare/%__$(DATASHEET_CORNER).json build/lib/mosaic_warden__$(DATASHEET_CORNER).lib build/gds/%.gds cells/%/cell.toml cells/$$*/$$*.cdl $$(call beside,$$*) src/mosaic_warden/datasheet.py src/mosaic_warden/devices.py src/mosaic_warden/characterise/latch.py | venv
	$(PYTHON) -m mosaic_warden.datasheet $*
