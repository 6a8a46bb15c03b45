PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# the python that carries the klayout module
PYTHON_EXE ?= python3

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:
.PHONY: all requirements netlists test staircase settling layout layout-plot extract wires wires-update crossings mismatch sfdr datasheet datasheet-check

all: requirements netlists layout staircase settling

# pip refuses a system python marked externally managed unless told to
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install --quiet --root-user-action=ignore \
		$$(python3 -c 'import os, sysconfig; print("--break-system-packages" if os.path.exists(os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED")) else "")') \
		-r requirements.txt
	touch $@

CORE_LEAVES := sespa_ota sespa_boost_ncas sespa_boost_pcas sespa_cmfb

netlists: $(NETLISTS) build/netlist/sespa_core.spice
	@test -n "$(NETLISTS)" || { echo "no schematics in design" >&2; exit 1; }

# xschem can exit non-zero after writing a netlist (pins left open), so the
# exit code is kept and .DELETE_ON_ERROR removes the partial output
build/netlist/%.spice: design/%.sch
	@mkdir -p $$HOME/.xschem build/netlist
	cd design && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o ../build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }

# the core's LVS schematic is its own level followed by its four leaves
build/netlist/sespa_core.spice: spice/sespa_core.spice $(patsubst %,build/netlist/%.spice,$(CORE_LEAVES))
	cat $^ > $@

test: requirements netlists layout wires
	python3 -m pytest tests/
	@test -n "$(CONFIGS)" || { echo "no signoff configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory datasheet-check || status=1; \
	exit $$status

staircase: netlists layout
	signoff sim signoff/sespa.toml pixel --corner tt
	python3 tools/plot_staircase.py

settling: netlists layout
	signoff sim signoff/sespa.toml settle --corner tt
	python3 tools/plot_settling.py

# one script a cell, all sharing layout/sespa_draw.tcl; device subcells are
# named from their parameters, so the cells can share build/layout
DRAWN := sespa_core sespa_bias sespa_gain sespa_phases
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout && mkdir -p build
	@for cell in $(DRAWN); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/magic_$$cell.log 2>&1 || { cat build/magic_$$cell.log >&2; exit 1; }; \
		test -s build/layout/$$cell.mag || { cat build/magic_$$cell.log >&2; echo "magic wrote no build/layout/$$cell.mag" >&2; exit 1; }; \
	done

layout-plot: extract
	$(PYTHON_EXE) tools/plot_layout.py

extract: layout netlists
	signoff extract signoff/sespa_core.toml sespa_core
	signoff extract signoff/sespa_bias.toml sespa_bias
	signoff extract signoff/sespa_gain.toml sespa_gain
	signoff extract signoff/sespa_phases.toml sespa_phases

# The leaf-schematic benches carry the drawn core's wiring from this file.
# [[rebuilt]] in signoff/sespa.toml holds the copy in bench/parts to it, and
# wires-update renews that copy after the layout changes.
wires: extract
	@mkdir -p build/wires
	python3 tools/core_wires.py build/extracted/sespa_core.spice spice/sespa_core.spice \
		--out build/wires/sespa_core_wires.spice

wires-update: wires
	cp build/wires/sespa_core_wires.spice bench/parts/sespa_core_wires.spice

# sweeps outside CI; the generated reports keep failures too
crossings: netlists layout
	python3 tools/sweep_report.py crossings --out doc/crossings.rst

mismatch: netlists layout
	python3 tools/sweep_report.py mismatch --out doc/mismatch.rst

sfdr: netlists layout
	python3 tools/linearity_report.py --out doc/linearity.rst

# The datasheet's table and curves come from the last sign-off run of
# signoff/sespa.toml (make test), each row with the view it was judged on.
SIGNOFF_RUN := build/signoff/sespa/spec
RUN_NAME := signoff run signoff/sespa.toml (make test) on the sources of this revision
VIEWS := settle=extracted settle_45ns=extracted dc_gain=extracted \
	phase_margin_x1=extracted offset_sigma=extracted noise=extracted \
	sampled_noise=extracted power=extracted function=extracted \
	function_typical=extracted startup=extracted cmfb_stability=extracted \
	booster_stability=schematic booster_above_bandwidth=schematic \
	booster_below_folding_pole=schematic settle_model=model \
	"model_agreement=model against extracted" sfdr=model cm_error=extracted \
	noise_margin=extracted offset_margin=extracted booster_margin=schematic \
	power_budget=extracted "model_agreement_30ns=model against extracted" \
	"model_agreement_45ns=model against extracted" phase_early=extracted \
	phase_late=extracted

define characteristics
	@test -s $(SIGNOFF_RUN)/values.csv || { echo "no $(SIGNOFF_RUN)/values.csv: run make test first" >&2; exit 1; }
	python3 tools/datasheet_table.py $(SIGNOFF_RUN)/values.csv \
		--config signoff/sespa.limits.toml signoff/sespa.toml \
		--view $(VIEWS) --run "$(RUN_NAME)" --out $(1)
endef

datasheet: layout-plot
	$(call characteristics,doc/characteristics.rst)
	python3 tools/plot_datasheet.py --run $(SIGNOFF_RUN) --out doc

# the committed table must be the one that this run of make test gives
datasheet-check:
	@mkdir -p build/datasheet
	$(call characteristics,build/datasheet/characteristics.rst)
	diff -u doc/characteristics.rst build/datasheet/characteristics.rst
