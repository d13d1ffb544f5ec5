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
* offset does not depend on the step size. In two samples at tt and 0.6 V
* peak ERR stayed within 0.02 mV of its 0.6 us value from 0.2 us on.
tran 100p 0.3u
let offset = (v(err) - v(vcm)) * 1000
meas tran err_mv avg offset from=0.2u to=0.3u
.endc
