* supply and X quiescent current at zero input
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}

Vsrc vsrc 0 {vcm}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn rectifier

* Keep the supply and the X source current of the ccii
.save i(vdd) @m.xmacro.xcore.xccii.xmpx.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 5n 10u
write supply.raw i(vdd) @m.xmacro.xcore.xccii.xmpx.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
