* Typical trim code, written by make trim-code (python3 -m sansdiode.lobes at tt, no mismatch)
* code 10010, -2 LSB
.param trim_t0=0 trim_t1=1 trim_t2=0 trim_t3=0 trim_t4=1
