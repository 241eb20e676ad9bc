Wire loads
==========

Schematics are simulated with an estimate of their wiring. Every signal net of a leaf block
carries a capacitor to VSS of 1 fF plus 0.5 fF for each device pin on the net. The pins that
count are the drain, gate and source of a MOS device and both ends of a resistor or capacitor.
Bodies and bulks are left out, and the supplies carry none.

The loads sit at the end of each subcircuit as ``Cw_<net> <net> VSS <value>f``.
``tools/wireload.py`` prints them for a netlist, and ``make wireloads`` fails when a leaf
differs from the rule. The rule applies once per leaf, so a port net that two blocks share
carries one load from each.
