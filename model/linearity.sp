* Birdet model linearity: equal inputs over 51 amplitudes
* ---------------------------------------------------------------------------
* linearity.sp  the fitted model's transfer from 0.1 to 0.6 V peak
* ---------------------------------------------------------------------------
* Run by model/linearity.py, which writes the fitted model and the
* staircase of amplitudes (source vamp) beside this deck.
.include fixture.sp
.include model_fitted.sp
.include staircase.sp

.param vdd=3.3
vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
eamp     amp_fb   0        amp_ref 0 1

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet_model

.control
save v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
tran 50p $tstop
write linearity.raw v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
.endc
