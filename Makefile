PYTHON ?= .venv/bin/python
CELLS = osm_pufsw_2

# Targets run in the order given, because signoff reads what cells writes.
.NOTPARALLEL:
.PHONY: all test install unit cells char datasheets views signoff area pending

# each step prints its wall time for CI
step = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) PYTHON=$(PYTHON) || exit 1; \
	echo "step $(1) $$(( $$(date +%s) - start )) s"

all:
	$(call step,install)
	$(call step,cells)
	$(call step,char)
	$(call step,datasheets)
	$(call step,signoff)
	$(call step,area)

test:
	$(call step,install)
	$(call step,unit)
	$(call step,cells)
	$(call step,char)
	$(call step,datasheets)
	$(call step,signoff)
	$(call step,area)

# the venv is made only when PYTHON is left at its default; the stamp is
# touched instead of the interpreter, which is a link into the system Python
install: $(if $(filter .venv/bin/python,$(PYTHON)),.venv/installed)

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q -e '.[test]'
	touch $@

unit: install
	$(PYTHON) -m pytest -q tests

cells: install
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.cell $$cell --out build/; done

# CHARACTERISATION
# Liberty goes to build/lib, and make views commits it; the Verilog specify
# delays and the datasheets are read from the committed Liberty.
char: cells
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.char $$cell --corner typ,slow --lib build/lib; done

datasheets: install
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.datasheet $$cell --out build/datasheets; done

# COMMITTED VIEWS
views: install
	if [ -d build/lib ]; then cp build/lib/*.lib lib/; fi
	$(MAKE) --no-print-directory cells PYTHON=$(PYTHON)
	cp build/lef/osmira_sites.lef lef/
	set -e; for cell in $(CELLS); do \
		cp build/lef/$$cell.lef lef/; \
		cp build/cells/$$cell.spice cells/; \
		cp build/verilog/$$cell.v verilog/; \
		$(PYTHON) -m osmira.datasheet $$cell --out doc/datasheets; \
	done

# SIGN-OFF
signoff:
	mkdir -p build
	signoff run signoff/osmira.toml > build/signoff.out 2>&1 || true
	@cat build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN) '

area: install
	$(PYTHON) -m osmira.area

pending:
	@cat signoff/pending
