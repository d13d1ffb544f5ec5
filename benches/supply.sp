* Birdet supply testbench: reference current at 3.36 V and at 3.6 V
* ---------------------------------------------------------------------------
* supply.sp  reference current against supply
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        pwl(0 3.36  20u 3.36  21u 3.6)
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(xdut.xopen.xbias.kres)
tran 10n 40u 0 50n
meas tran kres_low avg v(xdut.xopen.xbias.kres) from=18u to=20u
meas tran kres_high avg v(xdut.xopen.xbias.kres) from=38u to=40u
let iref_change_pct = abs(kres_high / kres_low - 1) * 100
print iref_change_pct
.endc
