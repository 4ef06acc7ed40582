VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

# The pins in pyproject.toml were resolved on 3.11, so no other version is taken
BASE_PYTHON = $(firstword $(foreach name,python3.11 python3,$(shell $(name) -c 'import sys; sys.version_info[:2] == (3, 11) and print(sys.executable)' 2>/dev/null)))

CORNERS := tt_025C_1v80 ss_100C_1v60
# Cells with logic, which characterisation reads from signoff extract; the Python tools
# take the whole library from hewfet.cells.NAMES
LOGIC := hewfet_xor_xnor_1 hewfet_cgen_1 hewfet_aoi21_1 hewfet_mux2i_1 hewfet_inv_1 hewfet_tspc_dff_1
TYPICAL_LIB := build/lib/hewfet__tt_025C_1v80.lib

.PHONY: all views lib libraries one block routed test unit signoff update clean

all: views lib

views: $(INSTALLED)
	$(PYTHON) -m hewfet.build --out build
	$(PYTHON) -m hewfet.checks.contacts --gds build/gds --out build/reports/contacts.md

# LIBERTY AND VERILOG MODELS
# Characterisation reads the netlists of signoff extract, which are what its arcs check simulates
lib: views
	signoff extract signoff/hewfet.toml $(LOGIC)
	$(PYTHON) -m hewfet.characterise --build build
	$(MAKE) libraries

libraries: $(INSTALLED)
	for corner in $(CORNERS); do \
		$(PYTHON) -m hewfet.liberty --corner $$corner --records build/char --out build/lib/hewfet__$$corner.lib || exit 1; \
	done
	$(PYTHON) -m hewfet.specify --lib $(TYPICAL_LIB) --cells cells --out build/verilog --check

# One cell at one corner, written into that corner's Liberty beside the records already built
one: $(INSTALLED)
	$(if $(CELL),,$(error give CELL=name and CORNER=corner))
	$(if $(filter $(CORNER),$(CORNERS)),,$(error CORNER must be one of $(CORNERS)))
	$(PYTHON) -m hewfet.characterise --build build --corner $(CORNER) $(CELL)
	$(PYTHON) -m hewfet.liberty --corner $(CORNER) --records build/char --out build/lib/hewfet__$(CORNER).lib

# The routed block: OpenROAD places and routes flow/csa4_gp, KLayout streams it with the slices
block: views
	$(MAKE) routed

routed:
	mkdir -p build/csa4_gp
	openroad -exit -no_init -no_splash flow/csa4_gp/place_route.tcl >build/csa4_gp/place_route.log 2>&1 \
		|| { tail -n 30 build/csa4_gp/place_route.log; exit 1; }
	grep -e '^step ' -e 'Number of violations' build/csa4_gp/place_route.log | tail -n 9
	$(PYTHON) flow/csa4_gp/stream.py

# The .mag run repeats only the drawn checks, because the rest reads netlists and files
# that do not depend on the view
test: unit
	$(MAKE) clean
	$(MAKE) all
	$(MAKE) routed
	$(MAKE) signoff

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

# The fault builds run make all in signoff's copies of the project, which take
# this venv along and so need not install their own.
signoff: $(INSTALLED)
	signoff run signoff/hewfet.toml
	signoff run signoff/hewfet.toml -D view=mag --only drawn

update: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	mkdir -p lib && cp build/lib/*.lib lib/
	mkdir -p reports && cp build/reports/contacts.md reports/

clean:
	rm -rf build

# VENV
$(INSTALLED): pyproject.toml
	$(if $(BASE_PYTHON),,$(error no Python 3.11 on PATH, tried python3.11 and python3))
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*project["dependencies"], *project["optional-dependencies"]["test"], sep="\n")' >$(VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --no-deps --requirement $(VENV)/requirements.txt
	$(PYTHON) -m pip check
	touch $@
