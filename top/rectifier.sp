* sansdiode rectifier top level

* Core with the ccii sense input brought out, so the loop can be broken at xs
.subckt rectifier_core vdd vss vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn x xs
Xccii vdd vss vin xs x d ib_ccii pd ccii
Xres x vcm fw hwp hwn vcmo vss res_array
Xrect vdd vss d s n3 vrect ib_loop_n ib_loop_p pd rect_cell
Xbank vdd vss s n3 fw hwp hwn ib_bank mirror_bank
Xdac vdd vss d trim0 trim1 trim2 trim3 trim4 ib_dac pd trim_dac
Xbias vdd vss ibias pd ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac vrect bias_dist
Xwires vss x d fw hwp hwn vrect ib_ccii ib_loop_n ib_loop_p ib_bank ib_dac wire_loads
.ends

* Macro: sense tied to x at R_in
.subckt rectifier vdd vss vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn
Xcore vdd vss vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn x x rectifier_core
.ends
