PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
GENERATED := build/generated
UV ?= uv
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache

SOURCES := $(wildcard axrail/*.py) axrail/slice.toml $(wildcard cells/*.sp)
LAYOUTS := $(wildcard views/layout/*.py)
# Cells with devices; a row of taps or fill has nothing for the kit's LVS to compare
LOGIC_CELLS := $(filter-out axrail_tap axrail_fill_%,$(notdir $(basename $(LAYOUTS))))

.PHONY: all env generated views gds build kit-lvs test signoff clean review

all: views
	$(MAKE) --no-print-directory gds

# ENVIRONMENT
$(VENV)/ready: pyproject.toml
	$(UV) venv -q --allow-existing -p $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q -r pyproject.toml
	VIRTUAL_ENV=$(VENV) $(UV) pip install -q --no-deps ihp-gdsfactory==2.0.1
	touch $@

env: $(VENV)/ready

# VIEWS
# Views are generated under build/ and copied into the tree only by `make views`,
# so signoff's rebuilt check compares the committed copies with fresh ones.
$(GENERATED)/ready: $(VENV)/ready $(SOURCES)
	rm -rf $(GENERATED)
	$(PY) -m axrail.views $(GENERATED)
	touch $@

generated: $(GENERATED)/ready

views: $(GENERATED)/ready
	cp -r $(GENERATED)/views/. views/
	cp -r $(GENERATED)/doc/. doc/

# LAYOUT
build/gds/ready: $(VENV)/ready $(LAYOUTS)
	rm -rf build/gds
	$(PY) -m axrail.gds build/gds $(LAYOUTS)
	touch $@

gds: build/gds/ready

build: generated gds

# KIT LVS
# Each logic cell between two taps, through the kit's own KLayout LVS
build/kit_lvs/ready: build/gds/ready $(wildcard views/cdl/*.cdl)
	$(PY) -m axrail.kit_lvs --gds build/gds --cdl views/cdl --out build/kit_lvs $(LOGIC_CELLS)
	touch $@

kit-lvs: build/kit_lvs/ready

# TESTS AND SIGN-OFF
test: build kit-lvs
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory signoff

signoff:
	signoff run signoff/axrail.toml

clean:
	rm -rf build

# SECOND REVIEW
# Schematic decks for the review's cases, each run in its own folder with the kit's .spiceinit
REVIEW_DECKS := $(wildcard benches/review/*.sp)

review:
	@for deck in $(REVIEW_DECKS); do \
	    run=build/review/$$(basename $$deck .sp); \
	    rm -rf $$run && mkdir -p $$run && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	    echo "=== $$deck"; \
	    (cd $$run && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$$deck > ngspice.log 2>&1) || { cat $$run/ngspice.log; exit 1; }; \
	    grep -E '^[a-z_]+ = ' $$run/ngspice.log || { echo "$$deck printed no figure"; exit 1; }; \
	done
