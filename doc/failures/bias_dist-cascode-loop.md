# bias_dist: cascode bias closed a loop

The first cut biased the NMOS cascodes from a diode fed by the PMOS master, and the PMOS master was fed by a sink under one of those cascodes. The operating point was correct, but the loop also had a zero-current state, and after pd fell the block stayed there: ibias rose to 7.7 V and no line carried current. Each cascode is now an lvt unit whose gate sits on the unit gate line (ibias for the sinks, pmos_gate for the sources), so no bias depends on another branch and the bench current starts everything.
