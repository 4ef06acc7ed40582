VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

# The pins in pyproject.toml were resolved on 3.11, so no other version is taken
BASE_PYTHON = $(firstword $(foreach name,python3.11 python3,$(shell $(name) -c 'import sys; sys.version_info[:2] == (3, 11) and print(sys.executable)' 2>/dev/null)))

.PHONY: all block test unit signoff update clean

all: $(INSTALLED)
	$(PYTHON) -m hewfet.build --out build
	$(PYTHON) -m hewfet.checks.contacts --gds build/gds --out build/reports/contacts.md

# The routed block: OpenROAD places and routes flow/csa4_gp, KLayout streams it with the slices
block: all
	mkdir -p build/csa4_gp
	openroad -exit -no_init -no_splash flow/csa4_gp/place_route.tcl >build/csa4_gp/place_route.log 2>&1 \
		|| { tail -n 30 build/csa4_gp/place_route.log; exit 1; }
	grep -e '^step ' -e 'Number of violations' build/csa4_gp/place_route.log | tail -n 9
	$(PYTHON) flow/csa4_gp/stream.py

# block builds the views first, so test needs no separate make all
test: unit
	$(MAKE) clean
	$(MAKE) block
	signoff run signoff/hewfet.toml
	signoff run signoff/hewfet.toml -D view=mag

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

# The fault builds run make all in signoff's copies of the project, which take
# this venv along and so need not install their own.
signoff: $(INSTALLED)
	signoff run signoff/hewfet.toml
	signoff run signoff/hewfet.toml -D view=mag

update: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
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
