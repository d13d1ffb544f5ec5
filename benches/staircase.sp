* Birdet staircase testbench: equal inputs at eleven amplitudes 0.05 V apart, 0.1 to 0.6 V peak at 835 MHz
* ---------------------------------------------------------------------------
* staircase.sp  systematic ERR, linearity and hold-node level
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param step=50p
.csparam step={step}

* M1 conducts for about 140 ps of each carrier period at 0.6 V peak, so the
* time step moves each channel's level, which equal channels cancel in ERR
* only. Run --at step=25p to check it.

* ---- staircase, 0.25 us for the first level and 0.2 us for each after it
* A slow tail of ENV carries over from level to level. At slow_cold these
* levels moved the linearity by 0.006 % and sys_mv by 0.0001 mV from the
* 0.35 and 0.25 us levels, while 0.15 us levels moved the linearity 0.018 %.
vamp     amp_ref  0        pwl(0 0.1  0.25u 0.1  0.26u 0.15  0.45u 0.15  0.46u 0.2
+                              0.65u 0.2  0.66u 0.25  0.85u 0.25  0.86u 0.3  1.05u 0.3  1.06u 0.35
+                              1.25u 0.35  1.26u 0.4  1.45u 0.4  1.46u 0.45  1.65u 0.45  1.66u 0.5
+                              1.85u 0.5  1.86u 0.55  2.05u 0.55  2.06u 0.6  2.25u 0.6)
eamp     amp_fb   0        amp_ref 0 1

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ v(xdut.xopen.x_ref) v(xdut.xopen.x_fb) v(xdut.xopen.vb)
tran $&step 2.25u

* X of both channels and VB, from top-level nets and the core's pins
let node_x_ref = v(xdut.xopen.x_ref)
let node_x_fb = v(xdut.xopen.x_fb)
let node_vb = v(xdut.xopen.vb)
write staircase.raw v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ node_x_ref node_x_fb node_vb
.endc
