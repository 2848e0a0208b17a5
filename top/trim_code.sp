* Typical trim code, written by make trim-code (python3 -m sansdiode.lobes at tt, no mismatch)
* code 00000, +0 LSB
.param trim_t0=0 trim_t1=0 trim_t2=0 trim_t3=0 trim_t4=0
