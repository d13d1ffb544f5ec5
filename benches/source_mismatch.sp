* Birdet source mismatch testbench: equal 0.35 V peak sources, RF_FB source raised by 5 ohm and then by j5 ohm
* ---------------------------------------------------------------------------
* source_mismatch.sp  ERR shift for an unequal RF_FB source impedance
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param amp=0.35 lowered=0.325
.csparam carrier={fc}
.csparam amp={amp}
.csparam lowered={lowered}

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        {amp}
vamp_fb  amp_fb   0        {amp}

* ---- added source reactance and pin current probe on RF_FB
* lsource stays at 0 H until the last run.
lsource  rf_fb    rf_fb_l     0
vpin_fb  rf_fb_l  rf_fb_pin   0

xdut  vdd 0 en vcm rf_ref rf_fb_pin err env_ref env_fb  birdet

.control
save v(amp_fb) v(rfs_fb) v(rf_fb_pin) i(vpin_fb) v(err) v(vcm)

* equal 50 ohm sources
tran 50p 0.3u
let carrier_hz = carrier + 0 * time
let pin_fb = i(vpin_fb)
write source_nominal.raw v(amp_fb) v(rfs_fb) v(rf_fb_pin) pin_fb v(err) v(vcm) carrier_hz

* RF_FB's local gain, from a small open-circuit step
alter vamp_fb dc = $&lowered
tran 50p 0.3u
let carrier_hz = carrier + 0 * time
let pin_fb = i(vpin_fb)
write source_gain.raw v(amp_fb) v(rfs_fb) v(rf_fb_pin) pin_fb v(err) v(vcm) carrier_hz
alter vamp_fb dc = $&amp

* 55 ohm on RF_FB
alter rrf_fb = 55
tran 50p 0.3u
let carrier_hz = carrier + 0 * time
let pin_fb = i(vpin_fb)
write source_resistive.raw v(amp_fb) v(rfs_fb) v(rf_fb_pin) pin_fb v(err) v(vcm) carrier_hz
alter rrf_fb = 50

* 50 + j5 ohm on RF_FB at the carrier
let inductance = 5 / (2 * pi * carrier)
alter lsource = $&inductance
tran 50p 0.3u
let carrier_hz = carrier + 0 * time
let pin_fb = i(vpin_fb)
write source_reactive.raw v(amp_fb) v(rfs_fb) v(rf_fb_pin) pin_fb v(err) v(vcm) carrier_hz
.endc
