# Sequencer netlist: a node name that differed only in case

## Symptom

The first transistor run of the synthesised sequencer held READY at about 0.89 V whenever it should have been low, and drew about 275 uA of static current from VDDP. Every other output behaved.

## Cause

The RTL has an internal net `ready` that feeds the output buffer whose output is the port `READY`. Yosys keeps both names, and the converter copied them into SPICE as written. ngspice folds names to lower case, so the buffer's input and output became one node and the buffer fought the NOR gate that drives it.

## Fix

rtl/json2spice.py now compares net and instance names without regard to case and renames an internal net that would collide with a port or another net (here `ready` became `ready_42`). A test in tests/test_json2spice.py covers the case. No RTL name had to change, but a new internal name that matches a port name except in case will now be renamed in the netlist, so probe it under its new name.
