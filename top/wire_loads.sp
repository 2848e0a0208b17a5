* Estimated wire loads between blocks

* Each net is a route on met1 and met2 at about 0.1 fF per um with fringe,
* its length taken from a floorplan of about 300 um by 200 um with the
* rectifier cell and mirror bank side by side and the ccii beside D.
* s and n3 carry no estimate: they run only inside rect_cell and mirror_bank,
* which abut, and the extracted layouts of both cells hold their wiring.
* Every net below reaches a block that is still a schematic (ccii, trim_dac,
* res_array, bias_dist), so its route is not drawn yet and keeps its estimate.
.subckt wire_loads vss x d fw hwp hwn vrect ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac

* Signal path: ccii to R_in, Z and DAC to D
Cx x vss 20f
Cd d vss 15f

* Outputs from the bank to the resistor array
Cfw fw vss 15f
Chwp hwp vss 15f
Chwn hwn vss 15f

* Bias lines from the bias block
Cvrect vrect vss 20f
Cib_ccii ib_ccii vss 25f
Cib_loop_n ib_loop_n vss 20f
Cib_loop_p ib_loop_p vss 20f
Cib_bank ib_bank vss 20f
Cib_dac ib_dac vss 25f
.ends
