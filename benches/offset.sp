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
* offset does not depend on the step size.
tran 100p 0.6u
let offset = (v(err) - v(vcm)) * 1000
meas tran err_mv avg offset from=0.4u to=0.6u
.endc
