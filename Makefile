# milwatch-adc-pll

CELLS := pll_refbuf pll_pfd pll_cp pll_lf pll_vco pll_div pll_mon pll_bias pll_obuf
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check loop loop-full gated blocks logic flow crossings clean layout tuning plots monitor-sweep noise

all: netlists

netlists: $(NETLISTS)

# xschem needs a settings folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build

check: netlists
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q tests

# The whole transistor loop takes over an hour of CPU, so it stays outside CI. signoff sim keeps the
# bench's output until the end, so the bench's progress is followed from a file as it runs.
CORNER ?= tt_027C_1v80
FREF ?= 62.5e6
# Each run follows its own progress file, so that two runs can go at once.
define whole_loop
	@mkdir -p build && : > build/whole_loop_$(1)_$(2)_$(3).progress
	@tail -n 0 -f build/whole_loop_$(1)_$(2)_$(3).progress & follow=$$!; trap 'kill $$follow' EXIT; \
	LOOP_PROGRESS=$(CURDIR)/build/whole_loop_$(1)_$(2)_$(3).progress signoff sim benches/whole_loop.toml whole \
	  --corner $(1) --at fref=$(2) --at monitor=$(3) --out build/signoff/whole_loop_$(1)_$(2)_$(3)
endef

# at the typical corner and 62.5 MHz with the monitor gated
loop: netlists layout
	$(call whole_loop,tt_027C_1v80,62.5e6,0)

# at CORNER and FREF with the monitor running
loop-full: netlists layout
	$(call whole_loop,$(CORNER),$(FREF),1)

# Bench loop with the monitor gated at each corner and reference end, for the datasheet's rows
# both ways (about 7 CPU minutes a point). Each run's output goes to a log beside its folder, and
# the recipe carries on past a failed run, so that every point's figures are printed at the end.
GATED_CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
GATED_FREFS := 31.25e6 62.5e6
GATED_JOBS ?= 3
gated: netlists layout
	@mkdir -p build/signoff
	for corner in $(GATED_CORNERS); do for fref in $(GATED_FREFS); do echo "$$corner $$fref"; done; done | \
	  xargs -L 1 -P $(GATED_JOBS) sh -c 'signoff sim benches/loop_gated.toml loop --corner $$0 --at fref=$$1 --at monitor=0 \
	    -j 1 --out build/signoff/gated_$$0_$$1 > build/signoff/gated_$$0_$$1.log 2>&1'; status=$$?; \
	for corner in $(GATED_CORNERS); do for fref in $(GATED_FREFS); do \
	  echo "== $$corner, $$fref (build/signoff/gated_$${corner}_$$fref.log)"; \
	  grep -hE '^(note|error):|^[a-z_]+ = [^ ]+ \(|^bench_cpu_s' build/signoff/gated_$${corner}_$$fref/spec/loop/*/command.log \
	    || tail -5 build/signoff/gated_$${corner}_$$fref.log; \
	done; done; exit $$status

blocks: netlists
	signoff sim signoff/pll.toml blocks --corner tt_027C_1v80

# The monitor's missed errors and the model's rows with the monitor gated, on the parameter file of
# bench blocks at CORNER, or on the one under PARAMS (a run folder or the file) when it is given
MONITOR_JOBS ?= 2
MONITOR_PARAMS = $(or $(PARAMS),build/signoff/monitor_sweep_$(CORNER))
monitor-sweep: netlists layout
	$(if $(PARAMS),,signoff sim signoff/pll.toml blocks --corner $(CORNER) --out build/signoff/monitor_sweep_$(CORNER))
	python3 benches/monitor_sweep.py $(MONITOR_PARAMS) --jobs $(MONITOR_JOBS)
	python3 benches/monitor_sweep.py $(MONITOR_PARAMS) --jobs $(MONITOR_JOBS) --gated

# The jitter estimate at tt and 1 GHz, then the phase-noise plot from its table. The plot is made
# when a row misses too, and the recipe then keeps signoff's status.
noise: netlists layout
	signoff sim signoff/pll.toml noise --corner tt_027C_1v80 --out build/signoff/noise; status=$$?; \
	python3 -m pip install --quiet --disable-pip-version-check -r doc/plots/requirements.txt && \
	python3 doc/plots/phase_noise.py build/signoff/noise/spec/noise/tt_027C_1v80/phase_noise.txt || exit 1; \
	exit $$status

# Verilator around the model with the typical parameter file, then the Icarus reset test
logic:
	signoff sim signoff/pll.toml logic

# The logic through the kit's stock OpenROAD flow on two cores, its work in the bench's run folder
flow:
	signoff sim signoff/pll.toml flow

CROSSING_JOBS ?= 4

# The recipe carries on past failed runs, so that the summary shows each of them as a failure.
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	python3 benches/crossings.py commands build/crossings | xargs -d '\n' -n 1 -P $(CROSSING_JOBS) sh -c || true
	python3 benches/crossings.py summary build/crossings > build/crossings/summary.txt; status=$$?; cat build/crossings/summary.txt; exit $$status

# Magic draws the oscillator from its script into build/layout, again only when a script changed,
# so that a target started beside a running bench leaves the netlist it reads in place
layout: build/layout/pll_vco.gds build/layout/pll_vco.pex.spice

build/layout/pll_vco.gds build/layout/pll_vco.pex.spice &: layout/pll_vco.tcl layout/pll_vco_pex.tcl
	@mkdir -p build/layout
	rm -f build/layout/pll_vco.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pll_vco.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/pll_vco.gds || { tail -20 build/layout/magic.log; echo "Magic wrote no build/layout/pll_vco.gds"; exit 1; }
	rm -f build/layout/pll_vco.pex.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pll_vco_pex.tcl < /dev/null > build/layout/pex.log 2>&1 || { tail -20 build/layout/pex.log; exit 1; }
	@grep -q '^\.subckt pll_vco ' build/layout/pll_vco.pex.spice 2>/dev/null || { tail -20 build/layout/pex.log; echo "Magic wrote no pll_vco in build/layout/pll_vco.pex.spice"; exit 1; }
	@# Magic names and orders the capacitors differently from run to run, and ngspice's results move
	@# with the order, so each one is written with its nodes sorted, in sorted order, and renumbered
	{ grep -v '^C' build/layout/pll_vco.pex.spice | grep -v '^\.ends'; \
	  awk '/^C/ { if ($$2 > $$3) { t = $$2; $$2 = $$3; $$3 = t }; $$1 = ""; print }' build/layout/pll_vco.pex.spice | sort | awk '{ print "C" NR $$0 }'; \
	  echo '.ends'; } > build/layout/pll_vco.sorted.spice
	mv build/layout/pll_vco.sorted.spice build/layout/pll_vco.pex.spice

# Bench blocks at each corner and bench drift at the corners of its row, on the extracted
# oscillator and on its schematic, for the tuning plot and the datasheet's comparison (about an
# hour of CPU, four runs at a time)
TUNING_CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
DRIFT_CORNERS := tt_027C_1v80 ss_125C_1v71
tuning: netlists layout
	{ for corner in $(TUNING_CORNERS); do \
	    echo "blocks --corner $$corner --out build/signoff/tuning_extracted_$$corner"; \
	    echo "blocks --corner $$corner --schematic --out build/signoff/tuning_schematic_$$corner"; done; \
	  for corner in $(DRIFT_CORNERS); do for end in 0.45 1.25; do \
	    echo "drift --corner $$corner --at window_end=$$end --out build/signoff/tuning_drift_extracted_$${corner}_$$end"; \
	    echo "drift --corner $$corner --at window_end=$$end --schematic --out build/signoff/tuning_drift_schematic_$${corner}_$$end"; \
	  done; done; } | xargs -P 4 -I{} sh -c 'signoff sim signoff/pll.toml {}'

# The committed plots, from the layout, from the runs of make tuning, and for the lock transient
# from make gated's run at tt and 31.25 MHz with the model run on make tuning's tt parameters
LOCK_LOOP_RUN := build/signoff/gated_tt_027C_1v80_31.25e6
LOCK_BLOCKS_RUN := build/signoff/tuning_extracted_tt_027C_1v80
plots: layout
	python3 -m pip install --quiet --disable-pip-version-check -r doc/plots/requirements.txt
	$(PYTHON_EXE) doc/plots/layout.py
	python3 doc/plots/tuning.py $(wildcard build/signoff/tuning_*)
	python3 doc/plots/lock_transient.py $(LOCK_LOOP_RUN) $(LOCK_BLOCKS_RUN)
