* Birdet offset testbench: equal inputs at {amp} V peak
* ---------------------------------------------------------------------------
* offset.sp  signed ERR - VCM with equal inputs
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param amp=0.1

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        {amp}
vamp_fb  amp_fb   0        {amp}

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(err) v(vcm)
* The inputs are equal, so both channels see the same time steps and the
* offset does not depend on the step size. In two samples at tt and both
* amplitudes the mean over 0.15 to 0.25 us was within 0.016 mV of the mean
* over 0.5 to 0.6 us. Presetting X and ENV did not settle ERR sooner.
tran 100p 0.25u
let offset = (v(err) - v(vcm)) * 1000
meas tran err_mv avg offset from=0.15u to=0.25u
.endc
