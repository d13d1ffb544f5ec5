* Birdet collapse testbench: the bias core forced off for 2 us with the supply held, no RF
* ---------------------------------------------------------------------------
* collapse.sp  start-up re-arm after the reference dies
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

* ---- forced collapse
* Switches short both reference diode stacks to their rails from 10 to
* 12 us, which leaves the beta multiplier in its zero-current state. The
* post script is told the release at 12 us.
vforce   force    0        pwl(0 0  10u 0  10.01u 1  12u 1  12.01u 0)
sgn      xdut.xopen.xbias.vgn  0    force 0  swforce
snc      xdut.xopen.xbias.vnc  0    force 0  swforce
sp       xdut.xopen.xbias.vp   vdd  force 0  swforce
spc      xdut.xopen.xbias.vpc  vdd  force 0  swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ---- reference resistor copy
.include reference.sp

.control
save v(xdut.xopen.xbias.kres) v(xdut.xopen.vb) i(vrcopy) v(err) v(env_ref) v(env_fb)
tran 10n 40u 0 50n
let iref = v(xdut.xopen.xbias.kres) * abs(i(vrcopy)) / 40m
let vb = v(xdut.xopen.vb)
write collapse.raw iref vb v(err) v(env_ref) v(env_fb)
.endc
