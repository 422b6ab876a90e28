PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/uccelldecks.toml
KIT_GDS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
CORE := uc_pgen2_x1 uc_lcfff_x1
ISLANDS := uc_lcfff_x1
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells views islands signoff test clean

all: setup cells views islands

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call TIMED,test -n "$(PDK_ROOT)" && $(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]' && touch $@,setup)

cells: setup
	$(call TIMED,$(BIN)/uccelldecks build --cells core,cells)

# the committed generated views follow the build; signoff's rebuilt check holds them to it
views: cells
	cp build/layout/*.tcl layout/
	cp build/lef/*.lef lef/

# The kit's DRC deck does not see NW.b1 between wells of working logic, so the island spacing is checked here.
islands: cells
	$(call TIMED,mkdir -p build/islands && for cell in $(ISLANDS); do \
	  $(BIN)/uccelldecks check island build/gds/$$cell.gds --report build/islands/$$cell.txt || exit 1; \
	  $(BIN)/uccelldecks check island build/gds/$$cell.gds --array --kit $(KIT_GDS) --report build/islands/$$cell.array.txt || exit 1; \
	done,islands)

signoff: cells
	$(call TIMED,signoff run $(CONFIG),signoff)
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

test: setup
	$(call TIMED,$(BIN)/pytest -q,pytest)
	$(MAKE) --no-print-directory cells islands signoff

clean:
	rm -rf build
