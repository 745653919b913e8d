# milwatch-adc-pll

CELLS := pll_refbuf pll_pfd pll_cp pll_lf pll_vco pll_div pll_mon pll_bias pll_obuf
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check loop clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a settings folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build
