* the extracted netlist (R and C) that signoff run --only pex writes
.include ../../build/signoff/flash4/netlists/latch.spice
