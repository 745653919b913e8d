# milwatch-adc-pll

CELLS := pll_refbuf pll_pfd pll_cp pll_lf pll_vco pll_div pll_mon pll_bias pll_obuf
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check loop blocks crossings clean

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

loop: netlists
	signoff sim signoff/pll.toml loop --corner tt_027C_1v80

blocks: netlists
	signoff sim signoff/pll.toml blocks --corner tt_027C_1v80

CROSSING_JOBS ?= 4

# The recipe carries on past failed runs, so that the summary shows each of them as a failure.
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	python3 benches/crossings.py commands build/crossings | xargs -d '\n' -n 1 -P $(CROSSING_JOBS) sh -c || true
	python3 benches/crossings.py summary build/crossings > build/crossings/summary.txt; status=$$?; cat build/crossings/summary.txt; exit $$status
