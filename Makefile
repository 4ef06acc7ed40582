PYTHON ?= python3

.PHONY: all test unit signoff update clean

all:
	$(PYTHON) -m hewfet.build --out build

test: unit
	$(MAKE) clean
	$(MAKE) all
	signoff run signoff/hewfet.toml

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/hewfet.toml

update: all
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# The CI venv lives in build/ci-venv and must outlive a clean, because make test
# runs from it.
clean:
	rm -rf $(filter-out build/ci-venv,$(wildcard build/*))
