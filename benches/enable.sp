* Birdet enable testbench: EN low for 5 us with the supply present, then high, no RF
* ---------------------------------------------------------------------------
* enable.sp  power-down current and restart through the start-up circuit
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

* The operating point with EN low does not converge, because the disabled
* core and difference amplifier float, and ngspice falls back to a transient
* op. ENB holds RUN at VSS, so the start-up is armed, but the servo, hold and
* ENV nodes keep whatever levels the fallback left, unlike in the two
* channels. The standby current and the restart are both taken from the
* transient below, not from the op.
vsup     vsupply  0        {vdd}
ven      en_s     0        pwl(0 0  5u 0  5.01u {vdd})
ren      en_s     en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

* ---- reference resistor copy
.include reference.sp

.control
save v(xdut.xopen.xbias.kres) v(xdut.xopen.vb) i(vrcopy) v(err) i(vsup) v(env_ref) v(env_fb)
tran 10n 20u 0 50n
let supply_ua = -i(vsup) * 1e6
meas tran idd_off_ua avg supply_ua from=3u to=5u
let iref = v(xdut.xopen.xbias.kres) * abs(i(vrcopy)) / 40m
let vb = v(xdut.xopen.vb)
write enable.raw iref vb v(err) v(env_ref) v(env_fb)
.endc
