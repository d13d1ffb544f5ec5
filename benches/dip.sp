* Birdet dip testbench: supply held at 3.0 V with 1 us dips to 2.0, 1.5, 1.0 and 0.5 V, EN tied to the supply, no RF
* ---------------------------------------------------------------------------
* dip.sp  bias recovery after supply dips
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

* ---- supply with dips
* The times are those of measure/dip.py: ramp from 1 us to 2 us, then a dip
* starting every 40 us from 20 us, 0.1 us edges and 1 us at the low level.
* The supply is 3.0 V at every corner, where the bias has the least headroom.
vsup     vsupply  0        pwl(0 0  1u 0  2u 3.0
+                              20u 3.0   20.1u 2.0   21.1u 2.0   21.2u 3.0
+                              60u 3.0   60.1u 1.5   61.1u 1.5   61.2u 3.0
+                             100u 3.0  100.1u 1.0  101.1u 1.0  101.2u 3.0
+                             140u 3.0  140.1u 0.5  141.1u 0.5  141.2u 3.0)
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

* ---- reference resistor copy
.include reference.sp

.control
save v(xdut.xopen.xbias.kres) v(xdut.xopen.vb) i(vrcopy) v(env_ref) v(env_fb)
tran 10n 180u 0 50n
let iref = v(xdut.xopen.xbias.kres) * abs(i(vrcopy)) / 40m
let vb = v(xdut.xopen.vb)
write dip.raw iref vb v(env_ref) v(env_fb)
.endc
