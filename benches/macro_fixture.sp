* Macro pins as the bench drives and loads them

.include $ROOT/top/rectifier.sp
.include $ROOT/top/wire_loads.sp
.include $ROOT/top/trim_code.sp

* Supply and bench references
* The lobes bench's route run sets vcmo_route again after this file, because
* ngspice keeps the last .param of a name and a header value would lose to this one.
.param vcmo_route=1
Vdd vdd 0 {vdd}
Vref ref 0 {vcm}
Rvcm ref vcm 1
Rvcmo ref vcmo {vcmo_route}

* Bias current from its own bench supply, so idd is the macro's alone
Vbench bench 0 {vdd}
Ibias bench ibias 10u
Rbias bench ibias 10meg

* Input source through 1 kohm (the deck drives vsrc)
Rsrc vsrc vin 1k

* Power-down and trim through 1 kohm with 10 ns edges
Vpd pd_src 0 pwl(0 {pd_start*vdd} {pd_time} {pd_start*vdd} {pd_time+10n} {pd_end*vdd})
Rpd pd_src pd 1k
Vtrim0 trim0_src 0 {trim0*vdd}
Vtrim1 trim1_src 0 {trim1*vdd}
Vtrim2 trim2_src 0 {trim2*vdd}
Vtrim3 trim3_src 0 {trim3*vdd}
Vtrim4 trim4_src 0 {trim4*vdd}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k

* Output loads
Cfw fw 0 2p
Chwp hwp 0 2p
Chwn hwn 0 2p
