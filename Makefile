# ==============================================================================
#  Makefile  --  IKAL netlists, benches, recorded runs and checks
# ==============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
CONFIG   := signoff/ikal.toml
CORE     := signoff/ikal_core.toml
RETURNS  := signoff/ikal_returns.toml
# Cores for each signoff sim call of make typical; empty takes signoff's default
CORES    ?=

CELLS    := ikal_stage1 ikal_stage2 ikal_stage3 ikal_bias ikal_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BENCHES  := tone sp noise startup power trim bias_loop stage1_loop headroom model

.PHONY: netlists typical check test signoff signoff-returns spread pending trim-table runs returns plots plot-data clean layout layout-plot model touchstone
.DELETE_ON_ERROR:

# ------------------------------------------------------------------------------
#  Netlists
# ------------------------------------------------------------------------------
# xschem exits 0 on some failures, so the netlist is removed first and its
# .subckt line is checked afterwards.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; exit 1; }

# The drawn core for LVS and extraction: the three stages and the level above
# them from spice/ikal_core.spice.
build/xschem/ikal_core.spice: build/xschem/ikal_stage1.spice build/xschem/ikal_stage2.spice \
                              build/xschem/ikal_stage3.spice spice/ikal_core.spice
	cat $^ > $@

# The extracted core that the benches simulate
build/extracted/ikal_core.spice: build/layout/ikal_core.gds build/xschem/ikal_core.spice $(CORE)
	signoff extract $(CORE) ikal_core

# ------------------------------------------------------------------------------
#  Main job: every bench at typical
# ------------------------------------------------------------------------------

typical: netlists layout model
	@mkdir -p build
	@rm -f build/typical.log
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt $(if $(CORES),-j $(CORES)) 2>&1 | tee -a build/typical.log; \
	  test $${PIPESTATUS[0]} -eq 0 || exit 1; \
	done
	$(PYTHON) tools/results.py $(BENCHES) --out build/typical_table.md

# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

check: test signoff spread signoff-returns pending

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model build/trim_table.csv
	signoff run $(CONFIG)
	signoff run $(CORE)

# Every row again on the core with its drawn returns, trimmed from its own table
signoff-returns: netlists layout model build/extracted/ikal_core.spice build/returns/ikal_core.spice \
                 build/returns/trim_table.csv
	signoff run $(RETURNS)

# Gain at 6.5 GHz before and after trim over the corners and samples of the
# last signoff run, which must hold every trim run that its configuration asks for
spread:
	PYTHONPATH=python $(PYTHON) -m ikal.spread build/signoff/ikal/spec/trim --config $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ------------------------------------------------------------------------------
#  Stage model
# ------------------------------------------------------------------------------

model: build/model/ikal_stage.osdi

build/model/ikal_stage.osdi: model/ikal_stage.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
#  Generated data and recorded runs
# ------------------------------------------------------------------------------

# The typical header and start-up file match what the sign-off command uses
# for its own runs: the kit's sections, seed 1 and the [spice] options.
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

build/trim/.spiceinit:
	@mkdir -p build/trim
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set norefvalue"; echo "set numdgt=10"; \
	  for osdi in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$osdi"; done; } > $@

build/trim/header_tt.spice:
	@mkdir -p build/trim
	{ echo ".lib $(MODELS)/cornerMOSlv.lib mos_tt"; echo ".lib $(MODELS)/cornerMOShv.lib mos_tt"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_typ"; echo ".lib $(MODELS)/cornerCAP.lib cap_typ"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_typ"; echo ".lib $(MODELS)/cornerDIO.lib dio_tt"; \
	  echo ".option seed=1 reltol=1e-4 method=gear gminfactor=3 rshunt=1e12"; echo ".temp 27"; \
	  echo ".param vdd=1.5"; echo ".param vdig=1.2"; } > $@

# Trim table of one cell netlist: $(call TRIM_TABLE,CELLS,WORK FOLDER)
TRIM_INPUT := build/trim/.spiceinit build/trim/header_tt.spice benches/trim_fixture.inc benches/fixture_ac.inc \
              spice/ikal_lna.spice python/ikal/trimtable.py
TRIM_TABLE  = SPICE_USERINIT_DIR=$(CURDIR)/build/trim PYTHONPATH=python $(PYTHON) -m ikal.trimtable \
              --fixture benches/trim_fixture.inc --header build/trim/header_tt.spice \
              --netlist $(1) --out $@ --work $(2)

build/trim/cells.spice: build/extracted/ikal_core.spice build/xschem/ikal_bias.spice build/xschem/ikal_dac.spice
	@mkdir -p build/trim
	cat $^ > $@

build/trim_table.csv: build/trim/cells.spice $(TRIM_INPUT)
	$(call TRIM_TABLE,build/trim/cells.spice,build/trim/run)

build/returns/trim/cells.spice: build/returns/ikal_core.spice build/xschem/ikal_bias.spice build/xschem/ikal_dac.spice
	@mkdir -p build/returns/trim
	cat $^ > $@

build/returns/trim_table.csv: build/returns/trim/cells.spice $(TRIM_INPUT)
	$(call TRIM_TABLE,build/returns/trim/cells.spice,build/returns/trim/run)

trim-table: build/trim_table.csv
	cp build/trim_table.csv data/trim_table.csv

runs: netlists layout model build/trim_table.csv
	$(PYTHON) tools/runs.py --out doc/runs

# The extracted core with its drawn gnd and vcc returns as inductors
build/returns/ikal_core.spice: build/layout/ikal_core.gds build/extracted/ikal_core.spice \
                               build/xschem/ikal_core.spice tools/returns.py layout/ikal_core/devices.py
	$(PYTHON) tools/returns.py --variant $@

# That core beside the extracted core alone. It fails when the gain or S11
# with the returns misses what tools/returns.py asks of them.
returns: netlists build/returns/ikal_core.spice
	$(PYTHON) tools/returns.py --out doc/runs/returns.txt

# ------------------------------------------------------------------------------
#  Datasheet plots
# ------------------------------------------------------------------------------
# Each run folder of build/plots keeps the signoff sim command that filled it
# in command.txt, and each plot names that command in its caption. signoff sim
# exits 1 when a row misses at a corner (trim_code_range at ss is on
# signoff/pending), so only a higher status stops the plots; a run that gave
# no figures stops the plot script that reads it.

PLOTS      := sparameters_corners noise_corners gain_code trim_spread twotone
CORNERS    := tt ss_cold ss_hot ff_cold
CODES      := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
PLOT_RUNS  := sparameters noise gain_code twotone model $(CORNERS:%=trim_%)
PLOT_INPUT := $(NETLISTS) build/layout/ikal_core.gds build/model/ikal_stage.osdi data/trim_table.csv \
              $(wildcard benches/*.sp benches/*.inc benches/*.toml spice/*.spice signoff/*.toml python/ikal/*.py)
PLOT_SIM    = plot_sim() { name=$$1; shift; command="signoff sim $(CONFIG) $$* -j 2 --out build/plots/$$name"; \
                echo "$$command"; $$command; status=$$?; test $$status -le 1 || return $$status; \
                echo "$$command" > build/plots/$$name/command.txt; }; plot_sim

plots: plot-data
	$(PYTHON) doc/plots/sparameters_corners.py build/plots/sparameters doc/plots/sparameters_corners.png
	$(PYTHON) doc/plots/noise_corners.py build/plots/noise doc/plots/noise_corners.png
	$(PYTHON) doc/plots/gain_code.py build/plots/gain_code doc/plots/gain_code.png
	$(PYTHON) doc/plots/trim_spread.py $(CORNERS:%=build/plots/trim_%) doc/plots/trim_spread.png
	$(PYTHON) doc/plots/twotone.py build/plots/twotone build/plots/model doc/plots/twotone.png

# One signoff sim call at a time, each on two cores
plot-data: $(PLOT_RUNS:%=build/plots/%/command.txt)
.NOTPARALLEL: plot-data

build/plots/sparameters/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) sparameters sp --corner tt,ss_cold,ss_hot,ff_cold --at code=8

build/plots/noise/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) noise noise --corner tt,ss_cold,ss_hot,ff_cold --at code=8

build/plots/gain_code/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) gain_code sp --corner tt,ss_cold,ff_cold --at code=$(CODES) --at temp=27 --at vdd=1.5 --at vdig=1.2

build/plots/trim_%/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) trim_$* trim --corner $* --samples 20

build/plots/twotone/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) twotone twotone --corner tt

build/plots/model/command.txt: $(PLOT_INPUT)
	@$(PLOT_SIM) model model --corner tt

# ------------------------------------------------------------------------------
#  Touchstone files
# ------------------------------------------------------------------------------
# S-parameters of the extracted amplifier from the sp bench, one signoff sim
# call per corner and code. The call also runs the sp rows held at 1.575 V, so
# the file is taken from the run folder at the corner's own supply. The ports
# are rfin with the pad and rfout with the 100 fF mixer capacitance.

TOUCHSTONE_CORNERS := tt ss_cold ss_hot ff_cold
TOUCHSTONE_CODES   := 0 8 15

touchstone: netlists layout
	@mkdir -p build/touchstone
	@for corner in $(TOUCHSTONE_CORNERS); do for code in $(TOUCHSTONE_CODES); do \
	  run=build/touchstone/run_$${corner}_code$$code; \
	  command="signoff sim $(CONFIG) sp --corner $$corner --at code=$$code -j 1 --out $$run"; \
	  echo "$$command"; \
	  $$command > $$run.log 2>&1 || { cat $$run.log; exit 1; }; \
	  sources=(); \
	  for folder in $$run/spec/sp/$${corner}_code_$$code $$run/spec/sp/$${corner}_code_$$code.0; do \
	    test -f $$folder/sp.txt && sources+=($$folder/sp.txt); \
	  done; \
	  test $${#sources[@]} -eq 1 || { echo "no single sp.txt for $$corner code $$code under $$run"; exit 1; }; \
	  PYTHONPATH=python $(PYTHON) -m ikal.touchstone "$${sources[0]}" build/touchstone/ikal_$${corner}_code$$code.s2p \
	    --comment "IKAL, extracted ikal_core, corner $$corner, trim code $$code" \
	    --comment "ports: rfin with pad, rfout with 100 fF mixer capacitance, 50 ohm" \
	    --comment "generated by make touchstone from: $$command" || exit 1; \
	done; done

clean:
	rm -rf build

# ------------------------------------------------------------------------------
#  Layout of the drawn core
# ------------------------------------------------------------------------------
# devices.py draws each device of the LVS netlist with the kit's KLayout PCells
# (one process each) and tells ikal_core.tcl their outlines and terminals;
# Magic places, routes, labels and writes the GDS.
PYTHON_EXE   ?= python3
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/ikal_core.gds

build/layout/devices/devices.tcl: build/xschem/ikal_core.spice layout/ikal_core/devices.py
	@rm -rf build/layout/devices
	$(PYTHON_EXE) layout/ikal_core/devices.py $< build/layout/devices

build/layout/ikal_core.gds: build/layout/devices/devices.tcl layout/ikal_core/ikal_core.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ikal_core/ikal_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -i "error" build/layout/magic.log && exit 1 || true
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; exit 1; }
	@grep "^ikal_core:" build/layout/magic.log

# The picture of the drawn core for the datasheet
layout-plot: doc/plots/ikal_core_layout.png

doc/plots/ikal_core_layout.png: build/layout/ikal_core.gds doc/plots/ikal_core_layout.py doc/plots/plotting.py
	$(PYTHON) doc/plots/ikal_core_layout.py $< $@
