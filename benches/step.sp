* Birdet step testbench: RF_REF 0.1 to 0.6 V peak, RF_FB steady at 0.35 V
* ---------------------------------------------------------------------------
* step.sp  ERR settling and carrier ripple
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.1  0.25u 0.1  0.251u 0.6)
vamp_fb  amp_fb   0        0.35

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
* ERR settles in about 0.13 us at slow_cold, and its level and ripple over
* the last 0.2 us of a 0.75 us tail equal those of a 1.2 us tail.
save v(amp_ref) v(err)
tran 50p 1.0u
write step.raw v(amp_ref) v(err)
.endc
