# galena-tank: every view of lcvco from design/lcvco.yaml

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
DESIGN ?= design/lcvco.yaml
CELLS ?= spiral ring_sub ring_nwell pair_n pair_p cap_bank varactor
BUILD = build
JOBS ?= 2
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# numpy's threads would spread one solve over every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

pex: gds netlist model
	$(PYTHON) -m galena_tank.inductor.extract --gds $(BUILD)/gds/spiral.gds --schematic $(BUILD)/netlist/spiral.spice --out $(BUILD)/pex/spiral.spice spiral

.PHONY: all gds netlist model pex test check characterise pending clean

all: gds netlist model pex

gds:
	$(PYTHON) -m galena_tank.build gds --design $(DESIGN) --out $(BUILD)/gds $(CELLS)

netlist:
	$(PYTHON) -m galena_tank.build netlist --design $(DESIGN) --out $(BUILD)/netlist $(CELLS)

model: gds
	$(PYTHON) -m galena_tank.inductor.model --gds $(BUILD)/gds/spiral.gds --out $(BUILD)/model --design $(DESIGN)

test:
	$(PYTHON) -m pytest -q

# the long studies, outside CI; both runs are made even when the first misses its budget
characterise: netlist model
	@status=0; \
	$(PYTHON) -m galena_tank.vco.characterise --jobs $(JOBS) --out $(BUILD)/characterise || status=1; \
	signoff extract signoff/lcvco.toml cap_bank varactor || status=1; \
	$(PYTHON) -m galena_tank.vco.characterise --jobs $(JOBS) --extracted $(BUILD)/extracted \
		--out $(BUILD)/characterise/extracted || status=1; \
	exit $$status

# the pending list is printed whatever the tests and signoff say
check: all
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run signoff/lcvco.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
