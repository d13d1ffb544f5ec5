* Birdet AM sweep testbench: 3:1 AM on RF_REF at am_rate, RF_FB steady at 0.3 V
* ---------------------------------------------------------------------------
* am_sweep.sp  tracked envelope against the AM rate
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param am_rate=1e6
.csparam am_rate={am_rate}

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
bamp_ref amp_ref  0        v = 0.3 + 0.15 * sin(2 * pi * {am_rate} * time)
vamp_fb  amp_fb   0        0.3

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
* ---- record length
* One envelope period settles the record and one more is measured, each at
* least 1 us, so the fast rates keep the settling time of the model bench.
let settle_s = 1 / am_rate
if settle_s < 1e-6
  let settle_s = 1e-6
end
let record_s = 2 * settle_s

save v(amp_ref) v(env_ref) v(env_fb) v(err) v(vcm)
tran 100p $&record_s

* ---- record
let rate_hz = am_rate + 0 * time
let settle_us = settle_s * 1e6
let record_us = time[length(time) - 1] * 1e6
print settle_us record_us
write am_sweep.raw v(amp_ref) v(env_ref) v(env_fb) v(err) v(vcm) rate_hz
.endc
