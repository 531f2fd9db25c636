PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/arbeon.toml
CORNER ?= tt
TEMP ?= 27
CORNERS := tt slow fast
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all tables core sim spread gds layout logic flow model mc datasheet unit test check-args clean

all: core tables

core:
	$(PYTHON) scripts/gen_core.py --out cells/core.spice

tables:
	$(PYTHON) -m arbeon.tables --out build/tables

# CORNER AND TEMPERATURE CHECK
check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac
	@$(PYTHON) -c "import sys; t = float('$(TEMP)'); sys.exit(0 if -30 <= t <= 105 else 1)" 2>/dev/null \
		|| { echo "TEMP '$(TEMP)' is outside -30 to 105 C"; exit 2; }

sim: check-args gds
	$(SIGNOFF) sim $(CONFIG) settle --corner $(CORNER) --at temp=$(TEMP)
	$(SIGNOFF) sim $(CONFIG) vb --corner $(CORNER) --at temp=$(TEMP) --samples 0

spread: check-args gds
	$(SIGNOFF) sim $(CONFIG) spread --corner $(CORNER) --at temp=$(TEMP)

# LAYOUT
# The GDS is always built from its script and never committed.
gds:
	$(PYTHON) layout/core.py --out build/gds/core.gds

layout:
	$(PYTHON) layout/core.py --out build/gds/core.gds --png doc/core_layout.png

# CONTROLLER
logic:
	$(PYTHON) -m arbeon.logic

flow:
	$(PYTHON) -m arbeon.flow

# MODEL
# The model bench fits the Verilog-A model to block benches at typical and holds it
# against the whole front end. make mc takes that run's parameters, header and cells.
MODEL_RUN := build/model/sim/spec/model/tt

model: gds
	mkdir -p build/model
	openvaf model/arbeon_vb.va -o build/model/arbeon_vb.osdi
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model/sim
	cp $(MODEL_RUN)/model.json $(MODEL_RUN)/header.spice $(MODEL_RUN)/cells.spice build/model/

build/model/model.json:
	$(MAKE) model

mc: build/model/model.json
	$(PYTHON) -m arbeon.mc --record build/model/model.json --header build/model/header.spice \
		--netlist build/model/cells.spice --out build/mc

# DATASHEET
# Reads the sign-off runs of signoff/arbeon.toml and signoff/core.toml and the model sweep
# of make mc from build/, and runs the datasheet's own configuration for the VREF figures.
MODEL_SWEEP := build/mc/vb_spread.csv build/mc/switching.csv

datasheet: gds
	@for file in $(MODEL_SWEEP); do \
		test -f $$file || { echo "make datasheet: missing $$file, which make mc writes"; exit 1; }; \
	done
	$(SIGNOFF) run tests/cases/datasheet.toml
	$(PYTHON) -m arbeon.datasheet

unit:
	$(PYTHON) -m pytest -q tests

test: unit gds
	mkdir -p build && $(PYTHON) scripts/gen_core.py --out build/core.spice && cmp build/core.spice cells/core.spice
	cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
