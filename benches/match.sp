* Birdet core match testbench: equal inputs at {amp} V peak
* ---------------------------------------------------------------------------
* match.sp  ENV_REF - ENV_FB of the core with equal inputs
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
save v(env_ref) v(env_fb)
tran 100p 0.3u
let difference = (v(env_ref) - v(env_fb)) * 1000
meas tran env_diff_signed avg difference from=0.2u to=0.3u
let env_diff_mv = abs(env_diff_signed)
print env_diff_mv
.endc
