* Birdet model agreement: 1 MHz 3:1 AM on RF_REF, RF_FB steady at 0.3 V
* ---------------------------------------------------------------------------
* model_am.sp  tracked envelope for the model's agreement
* ---------------------------------------------------------------------------
* Run by benches/model.py with -D tstep=STEP, on the transistors and on the
* fitted model. The agreement is taken over the one AM period after 0.4 us.
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
bamp_ref amp_ref  0        v = 0.3 + 0.15 * sin(2 * pi * 1e6 * time)
vamp_fb  amp_fb   0        0.3

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(env_ref) v(env_fb) v(err) v(vcm)
tran $tstep 1.4u
write model_am.raw v(amp_ref) v(env_ref) v(env_fb) v(err) v(vcm)
.endc
