# ilmrect build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rectifier limiter reference pgood loadswitch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(wildcard layout/*.tcl)
GDS := $(LAYOUTS:layout/%.tcl=build/layout/%.gds)
CROSSINGS := ss_cold_high,ff_hot_low,ss_hot,ff_cold,ss_low_passives,ff_high_passives
CROSSING_BENCHES := pce loop startup threshold brownout
CROSSING_CORES ?= $(shell nproc)
CURVE_CORES ?= $(shell nproc)
MODULES := rectifier limiter reference pgood loadswitch
OSDI := $(MODULES:%=build/model/%.osdi)
CURVE ?= doc/curve.csv

.PHONY: all netlists layout model model-params pictures plots symbols signoff crossings curve test clean

all: netlists layout model

netlists: $(NETLISTS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

layout: $(GDS)

model: $(OSDI)

# compile one Verilog-A leaf for ngspice
build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# draw one cell from its Magic script, which writes CELL.gds in the build folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "magic wrote no layout for $*" >&2; exit 1; }

# copy the fitted model cards of a whole signoff run into model/params
model-params:
	@test -n "$(RUN)" -a -n "$(RUN_NAME)" || \
	  { echo "make model-params needs RUN=<signoff run folder> and RUN_NAME=<words naming the run>" >&2; exit 2; }
	$(PYTHON) -m ilmrect.model.params "$(RUN)" "$(RUN_NAME)" model/params

# draw the committed layout pictures
pictures: $(GDS)
	@for gds in $(GDS); do \
	  cell=$$(basename $$gds .gds); \
	  $(PYTHON_EXE) layout/png.py $$gds doc/$${cell}_layout.png || exit 1; \
	done

# draw the datasheet plots and characteristics table from one sign-off run
plots:
	@test -n "$(RUN)" || { echo "make plots needs RUN=<run folder>" >&2; exit 1; }
	@test -n "$(RUN_NAME)" || { echo "make plots needs RUN_NAME=\"<words naming the run>\"" >&2; exit 1; }
	$(PYTHON) -m ilmrect.plots --run "$(RUN)" --name "$(RUN_NAME)" --curve "$(CURVE)"

# regenerate the leaf symbols from their port lists
symbols:
	$(PYTHON) xschem/make_symbols.py

signoff: netlists layout model
	signoff run signoff/ilmrect.toml

# run each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlists layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at $(CROSSINGS)"; \
	  signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j $(CROSSING_CORES) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E "^(row |$$bench )" build/crossings/$$bench.log; \
	done; exit $$status

# run the pce bench at tt over the delivered powers of the curve, outside CI
curve: netlists layout model
	$(PYTHON) -m ilmrect.curve --jobs $(CURVE_CORES) --out build/curve --csv doc/curve.csv \
	  $(if $(CURVE_POINTS),--points $(CURVE_POINTS))

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
