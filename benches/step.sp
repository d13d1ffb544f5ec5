* Birdet step testbench: RF_REF 0.1 to 0.6 V peak, RF_FB steady at 0.35 V
* ---------------------------------------------------------------------------
* step.sp  ERR settling and carrier ripple
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.1  0.4u 0.1  0.401u 0.6)
vamp_fb  amp_fb   0        0.35

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
* ERR settles in about 0.13 us at slow_cold. Its settling time over a 0.8 us
* tail equals that over a 1.2 us tail, and its ripple agrees within 0.0005 mV.
* The step stays at 0.4 us, because a step at 0.25 us (another carrier
* phase and a less settled start) read 0.8 ns less at tt.
save v(amp_ref) v(err)
tran 50p 1.2u
write step.raw v(amp_ref) v(err)
.endc
