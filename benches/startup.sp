* Birdet startup testbench: supply ramp of {ramp_us} us from 0 V, EN tied to the supply, no RF
* ---------------------------------------------------------------------------
* startup.sp  bias start-up after the supply ramp
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param ramp_us=1

* The ramp starts at 1 us; the post script is told the same instant.
vsup     vsupply  0        pwl(0 0  1u 0  {1u + ramp_us * 1u} {vdd})
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

* ---- reference resistor copy
.include reference.sp

.control
save v(xdut.xopen.xbias.kres) v(xdut.xopen.vb) i(vrcopy) v(err) v(env_ref) v(env_fb)
+ v(xdut.xopen.x_ref) v(xdut.xopen.x_fb) v(xdut.xopen.vbs)
tran 10n 116u 0 50n
let iref = v(xdut.xopen.xbias.kres) * abs(i(vrcopy)) / 40m
let vb = v(xdut.xopen.vb)
let x_ref = v(xdut.xopen.x_ref)
let x_fb = v(xdut.xopen.x_fb)
let x0 = v(xdut.xopen.vbs)
write startup.raw iref vb v(err) v(env_ref) v(env_fb) x_ref x_fb x0
.endc
