* ccii and vrect buffer loop gains, X currents of 0 and +/-100 uA
.include $ROOT/benches/macro_fixture.sp
.param pd_start=0 pd_end=0 pd_time=1u
.param trim0={trim_t0} trim1={trim_t1} trim2={trim_t2} trim3={trim_t3} trim4={trim_t4}
.param offset=0

Vsrc vsrc 0 {vcm+offset}
Xmacro vdd 0 vin vcm vcmo ibias pd trim0 trim1 trim2 trim3 trim4 fw hwp hwn x xs rectifier_core

* Break the ccii loop for ac only: x reaches xs at dc through the inductor
Lbreak x xs_dc 1t
Cbreak xs_dc 0 1t
Vinject xs xs_dc dc 0 ac 1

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

  * Open the ccii loop at xs
  ac dec 20 1 2g
  write stability_{$case}.raw v(x)

  * Close the ccii loop and inject the vrect buffer's loop voltage
  alter vinject acmag = 0
  alter lbreak = 1p
  alter cbreak = 1e-21
  alter @v.xmacro.xbias.vloop[acmag] = 1
  ac dec 20 1 2g
  write stability_vrect_{$case}_voltage.raw v(xmacro.vrect) v(xmacro.xbias.vrect_sense)

  * Inject the vrect buffer's loop current
  alter @v.xmacro.xbias.vloop[acmag] = 0
  alter @i.xmacro.xbias.iloop[acmag] = 1
  ac dec 20 1 2g
  write stability_vrect_{$case}_current.raw i(v.xmacro.xbias.vloop)
  alter @i.xmacro.xbias.iloop[acmag] = 0
  alter vinject acmag = 1
end
.endc
.end
