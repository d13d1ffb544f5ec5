* Birdet staircase testbench: equal inputs stepped 0.1 to 0.6 V peak at 835 MHz
* ---------------------------------------------------------------------------
* staircase.sp  systematic ERR, linearity and hold-node level
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp     amp_ref  0        pwl(0 0.1  0.3u 0.1  0.31u 0.2  0.6u 0.2  0.61u 0.3  0.9u 0.3
+                              0.91u 0.4  1.2u 0.4  1.21u 0.5  1.5u 0.5  1.51u 0.6  1.8u 0.6)
eamp     amp_fb   0        amp_ref 0 1

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ v(xdut.xopen.x_ref) v(xdut.xopen.x_fb) v(xdut.xopen.vb)
tran 50p 1.8u

* X of both channels and VB, from top-level nets and the core's pins
let node_x_ref = v(xdut.xopen.x_ref)
let node_x_fb = v(xdut.xopen.x_fb)
let node_vb = v(xdut.xopen.vb)
write staircase.raw v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ node_x_ref node_x_fb node_vb
.endc
