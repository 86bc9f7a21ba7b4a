* the schematic netlist that make netlists writes
.include ../../build/spice/latch.spice
