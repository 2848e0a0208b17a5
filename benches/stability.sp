* ccii and vrect buffer loop gains, X currents of 0 and +/-100 uA
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn x xs rectifier_core

* Break the ccii loop between x and xs, so that x keeps the load of xs
Vinject xs x dc 0 ac 0
Iinject 0 xs dc 0 ac 0

.control
foreach offset_value 0 0.1 -0.1
  set case = zero
  if $offset_value > 0
    set case = positive
  end
  if $offset_value < 0
    set case = negative
  end
  echo "stability: $case input"
  alterparam offset = $offset_value
  reset

  * Inject the ccii loop's voltage
  alter vinject acmag = 1
  ac dec 20 1 2g
  write stability_ccii_{$case}_voltage.raw v(x) v(xs)
  alter vinject acmag = 0

  * Inject the ccii loop's current
  alter iinject acmag = 1
  ac dec 20 1 2g
  write stability_ccii_{$case}_current.raw i(vinject)
  alter iinject acmag = 0

  * Inject the vrect buffer's loop voltage
  alter @v.xmacro.xbias.vloop[acmag] = 1
  ac dec 20 1 2g
  write stability_vrect_{$case}_voltage.raw v(xmacro.vrect) v(xmacro.xbias.vrect_sense)
  alter @v.xmacro.xbias.vloop[acmag] = 0

  * Inject the vrect buffer's loop current
  alter @i.xmacro.xbias.iloop[acmag] = 1
  ac dec 20 1 2g
  write stability_vrect_{$case}_current.raw i(v.xmacro.xbias.vloop)
  alter @i.xmacro.xbias.iloop[acmag] = 0
end
.endc
.end
