PYTHON ?= python3
CELLS = osm_pufsw_2

# Targets run in the order given, because signoff reads what cells writes.
.NOTPARALLEL:
.PHONY: all test unit cells views signoff pending

all: cells signoff

test: unit cells signoff

unit:
	$(PYTHON) -m pytest -q tests

cells:
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.cell $$cell --out build/; done

# COMMITTED VIEWS
views: cells
	cp build/lef/osmira_sites.lef lef/
	set -e; for cell in $(CELLS); do \
		cp build/lef/$$cell.lef lef/; \
		cp build/cells/$$cell.spice cells/; \
		cp build/verilog/$$cell.v verilog/; \
	done

# SIGN-OFF
signoff:
	mkdir -p build
	signoff run signoff/osmira.toml 2>&1 | tee build/signoff.out
	@echo; tail -n 1 build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)$$'

pending:
	@cat signoff/pending 2>/dev/null || echo "signoff/pending: no open items"
