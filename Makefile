# Linearised 2.35 GHz LNA on IHP SG13G2

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LEAVES := lna_amp lna_comp lna_bias lna_buf
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := iip3 sparam noise power stab mismatch headroom model model_grid
MODEL := build/model/lna.osdi
CROSSING_BENCHES := iip3 sparam noise power stab headroom
empty :=
space := $(empty) $(empty)

.PHONY: all help netlists layout layout-image model run test pytest signoff trim crossings map mismatch-iip3 sweep datasheet clean kit

all: run

help:
	@echo "make           build the netlists and the layout and run every bench at tt on the extracted core"
	@echo "make netlists  netlist the xschem leaves into build/spice"
	@echo "make layout    draw lna_core in Magic into build/layout/lna_core.gds (seconds)"
	@echo "make model     compile the Verilog-A model into build/model/lna.osdi with OpenVAF"
	@echo "make layout-image  redraw doc/img/lna_core_layout.png from that GDS (seconds)"
	@echo "make test      run the Python tests, then signoff run on each configuration (about 14 minutes)"
	@echo "make trim      sweep the 8 trim codes at tt and rewrite netlist/trim_code.spice (TRIM_WORKERS=2 by default)"
	@echo "make map       map model IIP3 against the 8 codes over the grid at the five corners into doc/iip3_map.csv"
	@echo "make mismatch-iip3  carry the 30 mismatch samples to model IIP3 at every code into doc/mismatch_iip3.csv"
	@echo "make sweep     sweep the model's tones and IM3 from -40 to -10 dBm at tt into doc/iip3_sweep.csv"
	@echo "make crossings run the benches at the six crossings of the ranges on the extracted core"
	@echo "make datasheet redraw the plots in doc/img from the last make test (seconds)"
	@echo "make clean     remove build/ and the virtual environment"

# Stop early without the kit
kit:
	@test -f $(XSCHEMRC) || { echo "IHP SG13G2 not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# Python environment for the measurement package
$(VENV)/done: python/pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e python pytest
	touch $@

# Netlist one xschem leaf, with its subcircuit lines uncommented
build/xschem/%.spice: xschem/%.sch | kit
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' -o build/xschem $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' -e '/^\*\* sch_path/d' $@
	grep -q '^\.subckt $*' $@

build/spice/lna_core.spice: build/xschem/lna_amp.spice build/xschem/lna_comp.spice build/xschem/lna_bias.spice netlist/lna_core.spice
	@mkdir -p build/spice
	cat $^ > $@

build/spice/lna_buf.spice: build/xschem/lna_buf.spice
	@mkdir -p build/spice
	cat $^ > $@

netlists: build/spice/lna_core.spice build/spice/lna_buf.spice

# Draw the core in Magic, then add the EXTBlock that Magic leaves off its rppd resistors.
# Magic carries on after a Tcl error in a script read from its input, so the script is sourced
# under catch to stop the build there.
build/layout/lna_core.gds: layout/lna_core.tcl layout/extblock.py | kit
	@mkdir -p build/layout
	echo 'if {[catch {source layout/lna_core.tcl} message]} {puts stderr "lna_core: $$message"; exit 1}' | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > build/layout/magic.log 2>&1 || { tail -5 build/layout/magic.log; exit 1; }
	@grep '^lna_core:' build/layout/magic.log
	klayout -b -r layout/extblock.py -rd gds=$@

layout: build/layout/lna_core.gds

# Compile the model's power-series device
$(MODEL): model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@

model: $(MODEL)

layout-image: build/layout/lna_core.gds
	@mkdir -p doc/img
	klayout -b -r scripts/plot_layout.py -rd gds=$< -rd layers=$(LAYERS) -rd png=doc/img/lna_core_layout.png

# Run every bench at typical and print the table
# A missed row is a result, not a broken build, so only a bench that gave no figure stops make.
TABLE := build/signoff/lna.sim.$(subst $(space),+,$(BENCHES))/spec/table.md
RUN := signoff sim signoff/lna.toml $(BENCHES) --corner tt
run: netlists layout model $(VENV)/done
	@rm -f $(TABLE)
	@echo $(RUN)
	@$(RUN) || true
	@test -f $(TABLE) || { echo "error: signoff sim wrote no table"; exit 1; }
	@cat $(TABLE)
	@! grep -q 'not measured' $(TABLE) || { echo "error: a bench gave no figure (see the table)"; exit 1; }
	@grep 'missed' $(TABLE) | awk -F'|' '{print "missed at tt:" $$2 "(" $$3 "), worst" $$4}' || echo "every row is met at tt"

pytest: $(VENV)/done
	$(PYTHON) -m pytest -v tests

signoff: netlists layout model $(VENV)/done
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

test: pytest signoff

trim: netlists layout $(VENV)/done
	signoff sim signoff/lna.toml trim --corner tt

# Run the benches once at the crossings of the supply, temperature and passive ranges
crossings: netlists layout $(VENV)/done
	@mkdir -p build
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) -j 2 | tee build/crossings.log

# Records on the model, too long for CI, committed with their generator
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORD_JOBS ?= 5
map: netlists layout model $(VENV)/done
	signoff sim signoff/lna.toml model_map --corner $(CORNERS) -j $(RECORD_JOBS) --out build/records/map || true
	$(PYTHON) scripts/collect_records.py map build/records/map

mismatch-iip3: netlists layout model $(VENV)/done
	signoff sim signoff/lna.toml model_mismatch --corner tt --samples 30 -j 8 --out build/records/mismatch || true
	$(PYTHON) scripts/collect_records.py mismatch build/records/mismatch

sweep: netlists layout model $(VENV)/done
	signoff sim signoff/lna.toml model_sweep --corner tt --out build/records/sweep || true
	$(PYTHON) scripts/collect_records.py sweep build/records/sweep

# Redraw the datasheet plots from the last sign-off run
datasheet: $(VENV)/done
	@test -d build/signoff/lna/spec/iip3/tt || { echo "run make test first"; exit 1; }
	$(PYTHON) -m pip install --quiet -e 'python[plot]'
	$(PYTHON) scripts/plot_datasheet.py

clean:
	rm -rf build $(VENV)
