PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
# run from the source tree, so that a patched copy of the project runs its own code
UCCELLDECKS := $(BIN)/python -m uccelldecks.cli
CONFIG := signoff/uccelldecks.toml
SUPPLIES := VDDH,VDDL
KIT_GDS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
TIMED = @start=$$(date +%s); $(1); status=$$?; echo "time $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all setup cells views domains kit-domains access signoff sweep test clean

all: setup cells views domains

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(call TIMED,test -n "$(PDK_ROOT)" && $(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]' && touch $@,setup)

cells: setup
	$(call TIMED,$(UCCELLDECKS) build --cells core,cells)

# the committed generated views follow the build; signoff's rebuilt check holds them to it
views: cells
	cp build/layout/*.tcl layout/
	cp build/lef/*.lef lef/

# every finding on the library gates; D4 places kit neighbours beside each row cell in both flips
domains: setup
	$(call TIMED,mkdir -p build/domains && $(UCCELLDECKS) check domains build/gds/uccelldecks.gds --supplies $(SUPPLIES) --report build/domains/uccelldecks,domains)

# findings on the kit's own library are reported and never gate, but the deck must run
kit-domains: setup
	$(call TIMED,mkdir -p build/domains && $(UCCELLDECKS) check domains $(KIT_GDS) --supplies $(SUPPLIES) --report build/domains/sg13g2_stdcell > build/domains/sg13g2_stdcell.out; status=$$?; tail -3 build/domains/sg13g2_stdcell.out; test $$status = 0,kit-domains)

# OpenROAD reaches every signal pin of each cell in both rows and both mirror images, and routes clean
access: setup
	$(call TIMED,$(UCCELLDECKS) check access build/lef/*.lef,access)

signoff: setup
	$(call TIMED,signoff run $(CONFIG),signoff)
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# the typical VDDL on the extracted cells, which the sweep extracts with signoff extract; CANDIDATES=0.75,0.80 runs a subset
sweep: setup cells
	$(call TIMED,$(UCCELLDECKS) sweep $(if $(CANDIDATES),--candidates $(CANDIDATES)),sweep)

test: setup
	$(call TIMED,$(BIN)/pytest -q,pytest)
	$(MAKE) --no-print-directory cells domains kit-domains access signoff

clean:
	rm -rf build
