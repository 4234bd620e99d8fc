# galena-tank: every view of lcvco from design/lcvco.yaml

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
DESIGN ?= design/lcvco.yaml
CELLS ?= spiral spiral_strapped ring_sub ring_nwell pair_n pair_p cap_bank varactor tail_mirror lcvco_core lcvco
JOBS ?= 2
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# a variant design builds into its own folder; signoff's faults remake it there too, so it is exported
BUILD ?= build
export BUILD
SIGNOFF_FLAGS = -D build=$(BUILD)

# named through a variable so that make -n prints the steps of check and characterise without running them
SUBMAKE = $(MAKE) --no-print-directory

# numpy's threads would spread one solve over every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# own extractions: the spiral alone, and the block and its core with parallel fingers merged
MERGED ?= lcvco_core lcvco

# ringvco: its own design file and build folder, beside lcvco's
RING_DESIGN = design/ringvco.yaml
RING_BUILD = $(BUILD)/ringvco
RING_CELLS = ringvco_ring_sub ringvco_ring_nwell ringvco_pair_n ringvco_pair_p ringvco_varactor ringvco_tail_mirror \
	ringvco_load ringvco_bias ringvco_ring_stage ringvco

# The ring's benches run outside CI for now (signoff run signoff/ringvco.toml), as the cost notes explain.
RING_GROUPS = lock,drc,lvs,pex

.PHONY: ringvco ring-checks
.PHONY: all gds netlist model pex spiral-pex merged lef symbol test checks check characterise tables veriloga calibrate datasheet pending clean
.DELETE_ON_ERROR:

all: gds netlist model pex lef symbol ringvco

ringvco:
	$(PYTHON) -m galena_tank.build gds --design $(RING_DESIGN) --out $(RING_BUILD)/gds $(RING_CELLS)
	$(PYTHON) -m galena_tank.build netlist --design $(RING_DESIGN) --out $(RING_BUILD)/netlist $(RING_CELLS)

ring-checks: ringvco
	$(PYTHON) -m galena_tank.checks all --gds $(RING_BUILD)/gds $(RING_CELLS)

pex: spiral-pex merged

# each spiral alone, with the model beside it as signoff's spiral bench reads it
SPIRALS = $(filter spiral spiral_strapped,$(CELLS))

spiral-pex: gds netlist model
	for cell in $(SPIRALS); do \
		$(PYTHON) -m galena_tank.inductor.extract --gds $(BUILD)/gds/$$cell.gds --schematic $(BUILD)/netlist/$$cell.spice \
			--out $(BUILD)/pex/$$cell.spice $$cell || exit 1; \
	done

# the merge draws the spiral's own model from its GDS, so it needs no make model
merged: gds netlist
	for cell in $(MERGED); do \
		$(PYTHON) -m galena_tank.merged --gds $(BUILD)/gds/$$cell.gds --schematic $(BUILD)/netlist/$$cell.spice \
			--out $(BUILD)/merged/$$cell.spice $$cell || exit 1; \
	done

gds:
	$(PYTHON) -m galena_tank.build gds --design $(DESIGN) --out $(BUILD)/gds $(CELLS)

netlist:
	$(PYTHON) -m galena_tank.build netlist --design $(DESIGN) --out $(BUILD)/netlist $(CELLS)

# the block's abstract, from its GDS with the port order of its schematic
lef: gds netlist
	$(PYTHON) -m galena_tank.views.lef --gds $(BUILD)/gds/lcvco.gds --cell lcvco \
		--netlist $(BUILD)/netlist/lcvco.spice --out $(BUILD)/lef/lcvco.lef

# xschem symbol of the block, calling the subcircuit in the schematic netlist
symbol: netlist
	$(PYTHON) -m galena_tank.views.symbol --netlist $(BUILD)/netlist/lcvco.spice --cell lcvco --out $(BUILD)/xschem/lcvco.sym

# the strapped cell's model is for comparison, and no bench simulates it
model: gds
	$(PYTHON) -m galena_tank.inductor.model --gds $(BUILD)/gds/spiral.gds --out $(BUILD)/model --design $(DESIGN)
	$(if $(filter spiral_strapped,$(CELLS)),$(PYTHON) -m galena_tank.inductor.model --gds $(BUILD)/gds/spiral_strapped.gds \
		--cell spiral_strapped --out $(BUILD)/model/strapped --design $(DESIGN))

test:
	$(PYTHON) -m pytest -q

# own layout checks beside the kit's deck: latch-up, wide-line spacing, guard rings
checks: gds
	$(PYTHON) -m galena_tank.checks all --gds $(BUILD)/gds $(CELLS)

# frequency against code and VTUNE at every corner, from VTUNE ramps on our own extraction of lcvco
TABLES = $(BUILD)/calibration/tables/swing.csv

$(TABLES): $(BUILD)/merged/lcvco.spice bench/lcvco/tune_table.sp bench/lcvco/startup.sp bench/osc/startup.ctl
	$(PYTHON) -m galena_tank.osc.tables --build $(BUILD) --jobs $(JOBS) --out $(BUILD)/calibration/tables

$(BUILD)/merged/lcvco.spice:
	@echo "error: no $@; run make pex first" >&2; exit 1

tables: $(TABLES)

# behavioural model from the tables, for ngspice through OpenVAF
veriloga: $(TABLES)
	$(PYTHON) -m galena_tank.osc.veriloga --build $(BUILD) --tables $(BUILD)/calibration/tables \
		--limits signoff/lcvco.limits.toml --out $(BUILD)/va/lcvco.va --osdi $(BUILD)/va/lcvco.osdi

# the code for 2.4 GHz at each corner, then that code over VTUNE at transistor level
calibrate: $(TABLES)
	$(PYTHON) -m galena_tank.osc.calibration --build $(BUILD) --jobs $(JOBS) --tables $(BUILD)/calibration/tables \
		--out $(BUILD)/calibration

# the datasheet from signoff's last run, the tables and the spiral bench
datasheet: $(TABLES)
	$(PYTHON) -m galena_tank.views.datasheet --build $(BUILD) --design $(DESIGN) --spec $(BUILD)/signoff/lcvco/spec \
		--out $(BUILD)/doc

# the long studies, outside CI, each into BUILD/characterise; every study runs even when one before it misses
STUDY = --build $(BUILD) --jobs $(JOBS)

characterise: netlist model pex
	@status=0; \
	$(PYTHON) -m galena_tank.lcvco.characterise $(STUDY) --design $(DESIGN) --out $(BUILD)/characterise || status=1; \
	$(PYTHON) -m galena_tank.lcvco.tail $(STUDY) --design $(DESIGN) --out $(BUILD)/characterise/tail || status=1; \
	signoff extract signoff/lcvco.toml $(SIGNOFF_FLAGS) --to $(BUILD)/extracted cap_bank varactor tail_mirror \
		|| status=1; \
	$(PYTHON) -m galena_tank.lcvco.characterise $(STUDY) --design $(DESIGN) --extracted $(BUILD)/extracted \
		--out $(BUILD)/characterise/extracted || status=1; \
	$(PYTHON) -m galena_tank.lcvco.tail $(STUDY) --design $(DESIGN) --extracted $(BUILD)/extracted/tail_mirror.spice \
		--out $(BUILD)/characterise/extracted/tail || status=1; \
	$(PYTHON) -m galena_tank.lcvco.cost $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.block_study $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.hand --build $(BUILD) --design $(DESIGN) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.frequency_hand $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.timestep $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.window_study $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.ramp_study $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.crossings $(STUDY) || status=1; \
	$(PYTHON) -m galena_tank.lcvco.pnoise_study $(STUDY) || status=1; \
	$(SUBMAKE) veriloga calibrate || status=1; \
	exit $$status

# each step of check prints its CPU seconds into the log, which the cost notes are taken from
SHELL := /bin/bash
TIMED = TIMEFORMAT="cpu $(1): %3U s user, %3S s system, %1R s wall"; time

# the pending list is printed whatever the tests and signoff say
check:
	@$(call TIMED,all) $(SUBMAKE) all
	@status=0; \
	$(call TIMED,veriloga) $(SUBMAKE) veriloga || status=1; \
	$(call TIMED,pytest) $(PYTHON) -m pytest -q || status=1; \
	$(call TIMED,checks) $(SUBMAKE) checks || status=1; \
	$(call TIMED,calibrate) $(SUBMAKE) calibrate || status=1; \
	$(call TIMED,signoff) signoff run signoff/lcvco.toml $(SIGNOFF_FLAGS) --out $(BUILD)/signoff/lcvco || status=1; \
	$(call TIMED,ring-checks) $(SUBMAKE) ring-checks || status=1; \
	$(call TIMED,ringvco) signoff run signoff/ringvco.toml -D build=$(RING_BUILD) --only $(RING_GROUPS) \
		--out $(BUILD)/signoff/ringvco || status=1; \
	$(call TIMED,datasheet) $(SUBMAKE) datasheet || status=1; \
	$(SUBMAKE) pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
