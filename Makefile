PYTHON ?= python3
CORNER ?= tt
CONFIG ?= signoff/lane.toml

.PHONY: deps test lane channel termination bench logic crossed clk_path deser_timing ber tables plots signoff clean

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

test: deps
	$(PYTHON) -m pytest -q

# reset test and cocotb cases of the logic
logic: deps
	$(PYTHON) tb/run_logic.py

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel termination: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# one block bench, e.g. make bench BENCH=ctle CORNER=slow
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# clock-to-data skew and a 20 ns clock stop, then the deserialiser's margins, at every corner, outside CI
clk_path: deps
	signoff sim benches/design.toml clk_path --out build/clk_path

deser_timing: deps
	signoff sim benches/design.toml deser --out build/deser_timing

# error-rate estimate from the typical model, outside CI
ber: deps
	signoff sim benches/design.toml ber --corner tt --out build/ber

# block benches at the crossed corners, about 2 h, outside CI
crossed: deps
	$(PYTHON) tools/crossed.py --rst build/crossed/tables.rst

tables:
	$(PYTHON) tools/devtables.py

# channel loss and training trace into doc/plots, about 80 s
plots: deps
	$(PYTHON) tools/plots.py

signoff: deps
	signoff run $(CONFIG)

clean:
	rm -rf build
