PYTHON ?= python3
CORNER ?= tt
CONFIG ?= signoff/lane.toml

.PHONY: deps gds test lane channel termination bench logic crossed clk_path deser_timing reset_release channel_length ber tables plots \
	signoff clean

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# the drawn dfe_half, from its script and the kit's cells; never committed
gds: deps build/gds/dfe_half.gds

build/gds/dfe_half.gds: layout/dfe_half.py
	$(PYTHON) layout/dfe_half.py $@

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
clk_path: gds
	signoff sim benches/design.toml clk_path --out build/clk_path

deser_timing: gds
	signoff sim benches/design.toml deser --out build/deser_timing

# the dividers' reset release at slow and fast, side by side, outside CI
reset_release: gds
	signoff sim benches/design.toml reset_release --corner slow,fast -j 2 --out build/reset_release

# model and a 256-bit lane trained on it, at tt on the channel at 0.8 and 1.2 of its length, two at a time on
# four cores, outside CI
channel_length: gds
	signoff sim benches/design.toml model_short model_long lane_short lane_long --corner tt -j 2 \
		--out build/channel_length

# error-rate estimate from the typical model, outside CI
ber: gds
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
