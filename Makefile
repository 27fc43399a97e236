PYTHON ?= .venv/bin/python
CELLS = osm_pufsw_2 osm_arb_2 osm_puf8
# row cells, which have Liberty; the slice osm_puf8 is a block
LIBERTY_CELLS = osm_pufsw_2 osm_arb_2
# the slice's datasheet reads the reports of its benches
DATASHEET_CELLS = $(LIBERTY_CELLS) osm_puf8

# Targets run in the order given, because signoff reads what cells writes.
.NOTPARALLEL:
.PHONY: all test install unit cells char datasheets figures views energy block race demo-bench signoff area pending

# each step prints its wall time for CI
step = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) PYTHON=$(PYTHON) || exit 1; \
	echo "step $(1) $$(( $$(date +%s) - start )) s"

all:
	$(call step,install)
	$(call step,cells)
	$(call step,energy)
	$(call step,char)
	$(call step,datasheets)
	$(call step,figures)
	$(call step,block)
	$(call step,race)
	$(call step,signoff)
	$(call step,area)

test:
	$(call step,install)
	$(call step,unit)
	$(call step,cells)
	$(call step,energy)
	$(call step,char)
	$(call step,datasheets)
	$(call step,figures)
	$(call step,block)
	$(call step,race)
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

# the library LEF is made of the cell LEFs just written
cells: install
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.cell $$cell --out build/; done
	$(PYTHON) -m osmira.cell --library --out build/

# launch energy of an osm_pufsw_2 chain against kit muxes, one stage at typ,
# on extractions of its own
energy: cells
	signoff extract signoff/osmira.toml osm_pufsw_2 sg13g2_mux2_1 --to build/energy --out build/energy/log
	$(PYTHON) benches/rail_energy.py --stages 1 --corner typ --extracted build/energy

# CHARACTERISATION
# Liberty goes to build/lib, and make views commits it; the Verilog specify
# delays and the datasheets are read from the committed Liberty.
char: cells
	set -e; for cell in $(LIBERTY_CELLS); do $(PYTHON) -m osmira.char $$cell --corner typ,slow --lib build/lib; done

datasheets: install
	set -e; for cell in $(DATASHEET_CELLS); do $(PYTHON) -m osmira.datasheet $$cell --out build/datasheets; done

# the datasheets' pictures: layouts from the GDS of make cells, the plot from the committed report
FIGURES = build/datasheets/img

figures: install
	set -e; for cell in $(CELLS); do $(PYTHON) -m osmira.figures layout $$cell --gds build/gds/$$cell.gds --out $(FIGURES); done
	$(PYTHON) -m osmira.figures resolution --report reports/arb_resolution.txt --out $(FIGURES)

# COMMITTED VIEWS
views: install
	if [ -d build/lib ]; then cp build/lib/*.lib lib/; fi
	$(MAKE) --no-print-directory cells PYTHON=$(PYTHON)
	cp build/lef/osmira_sites.lef build/lef/osmira.lef lef/
	set -e; for cell in $(CELLS); do \
		cp build/lef/$$cell.lef lef/; \
		cp build/cells/$$cell.spice cells/; \
		cp build/verilog/$$cell.v verilog/; \
	done
	set -e; for cell in $(DATASHEET_CELLS); do $(PYTHON) -m osmira.datasheet $$cell --out doc/datasheets; done
	$(MAKE) --no-print-directory figures PYTHON=$(PYTHON) FIGURES=doc/datasheets/img

# DEMO BLOCK
# ORFS places and routes blocks/demo from the committed LEF and Liberty and
# the GDS that make cells writes; signoff's routed check reads its odb and GDS.
FLOW_HOME ?= /opt/orfs/flow
BLOCK = build/block

block: cells
	rm -rf $(BLOCK)/logs $(BLOCK)/objects $(BLOCK)/reports $(BLOCK)/results
	mkdir -p $(BLOCK)
	$(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/blocks/demo/config.mk > $(BLOCK)/flow.out 2>&1 \
		|| { tail -n 40 $(BLOCK)/flow.out; exit 1; }
	@sed -n '/^Log  *Elapsed/,/^Total/p' $(BLOCK)/flow.out

# arrival difference of the routed rails, from the block's own parasitics
race: cells
	signoff extract signoff/osmira.toml osm_pufsw_2 osm_arb_2 --to build/race --out build/race/log
	$(PYTHON) benches/routed_race.py --corner typ,slow --netlist build/race/osm_pufsw_2.spice \
		--arbiter build/race/osm_arb_2.spice

# Icarus runs the block's bench on the netlist, our cell model and the kit's
# flop models. -gspecify is needed: the cell's path delays hold the rails past
# the capture edge, which is also the edge at which race0 falls.
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
DEMO_BENCH = build/demo_bench

demo-bench:
	mkdir -p $(DEMO_BENCH)
	iverilog -g2012 -gspecify -s osm_demo_tb -o $(DEMO_BENCH)/osm_demo_tb.vvp \
		blocks/demo/osm_demo_tb.v blocks/demo/osm_demo.v verilog/osm_pufsw_2.v verilog/osm_arb_2.v verilog/osm_puf8.v \
		$(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v \
		2> $(DEMO_BENCH)/iverilog.log || { cat $(DEMO_BENCH)/iverilog.log; exit 1; }
	vvp -n $(DEMO_BENCH)/osm_demo_tb.vvp > $(DEMO_BENCH)/osm_demo_tb.out 2>&1; status=$$?; \
		cat $(DEMO_BENCH)/osm_demo_tb.out; test $$status -eq 0
	@grep -Eq '^osm_demo_tb: PASS [0-9]+ checks$$' $(DEMO_BENCH)/osm_demo_tb.out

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
