* Birdet model characterisation: both inputs stepped over 0.1 to 0.6 V peak
* ---------------------------------------------------------------------------
* model_char.sp  static points, envelope delays and ripple for the model fit
* ---------------------------------------------------------------------------
* Run by benches/model.py with -D tstep=STEP, on the transistors and on the
* model. Each channel steps both up and down at about 3 V/us, slower than
* the hold node can slew at slow_cold, so the delays are those of tracking.
* The inputs move against each other, so ERR spans about +/-0.4 V. The
* first plateau is longer because the bias settles from the idle state.
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.225   0.4u 0.225  0.44u 0.1    0.61u 0.1    0.69u 0.35
+                              0.86u 0.35 0.94u 0.6    1.11u 0.6   1.15u 0.475  1.32u 0.475)
vamp_fb  amp_fb   0        pwl(0 0.475   0.4u 0.475  0.44u 0.6    0.61u 0.6    0.69u 0.35
+                              0.86u 0.35 0.94u 0.1    1.11u 0.1   1.15u 0.225  1.32u 0.225)

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(amp_fb) v(rfs_ref) v(rfs_fb) v(rf_ref) v(rf_fb) v(env_ref) v(env_fb) v(err) v(vcm) i(vsup)
tran $tstep 1.32u
write model_char.raw v(amp_ref) v(amp_fb) v(rfs_ref) v(rfs_fb) v(rf_ref) v(rf_fb)
+ v(env_ref) v(env_fb) v(err) v(vcm) i(vsup)
.endc
