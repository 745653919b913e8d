# Extracts build/layout/pll_vco.gds into build/layout/pll_vco.pex.spice (run by make layout)

# Magic merges the fingers of each device into one instance with M, as the schematic draws them.
# One instance a finger is the same circuit in ngspice but four times the devices, which the
# transistor benches pay for at every time step.

cd [file normalize build/layout]
gds read pll_vco.gds
load pll_vco
expand
flatten pll_vco_flat
load pll_vco_flat
cellname delete pll_vco
cellname rename pll_vco_flat pll_vco
select top cell

# GDS keeps the labels but not the port order
set index 1
foreach name {vctrl band0 band1 band2 band3 vco_en cp_en ibias ck VDDA VSS} {
    findlabel $name
    port make $index
    incr index
}

# Capacitance only. Magic's default set of extraction steps must stay: with "extract no all" and then
# capacitance and coupling alone, the wire capacitance came out several hundred times too large.
extract no resistance
extract all

ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice -o pll_vco.pex.spice pll_vco
quit -noprompt
