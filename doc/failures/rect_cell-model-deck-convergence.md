# rect_cell model testbench: floating wire load and slow DC steps

The first rect_cell model testbench left the wire load of x on a node of its own. That node has no DC path, so every operating point of the deck failed gmin and source stepping and fell back to a transient operating point, and one run at tt took 5 min 44 s. The wire load of x now sits on vcmo.

Even with a well-posed matrix, every point of a DC sweep of the Z current through the extracted rect_cell and mirror_bank needs dynamic gmin stepping. A sweep from -100 uA to +100 uA in 1 uA steps took 80 s at tt. The testbench therefore runs three short sweeps that hold exactly the 13 points it reads, which takes about 6 s and gives the same levels of D to six digits. A `meas ... find ... at=` placed at either end of a sweep found nothing, so the levels are read by index.
