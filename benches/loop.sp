* Birdet loop testbench: double injection into each feedback loop, no RF and at the 0.6 V peak level of X
* ---------------------------------------------------------------------------
* loop.sp  loop gain of both servo loops and the difference amplifier
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        0.6
vamp_fb  amp_fb   0        0.6

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb g_ref g_fb g_ref g_fb fb  birdet_open

* ---- probes: voltage in series towards the load side, current into the driver side
* The load side of each servo is its replica gate and the difference
* amplifier's input together.
vpr_ref   g_ref    env_ref  dc 0 ac 0
ipr_ref   0        env_ref  dc 0 ac 0
vpr_fb    g_fb     env_fb   dc 0 ac 0
ipr_fb    0        env_fb   dc 0 ac 0
vpr_diff  fb       err      dc 0 ac 0
ipr_diff  0        err      dc 0 ac 0

* ---- hold nodes forced at the 0.6 V peak level
* The switches stay open in the transient that finds the level, and close
* for the second set of AC runs, in which the RF sources are at rest.
vforce    force    0        0
vx_ref    xs_ref   0        0
vx_fb     xs_fb    0        0
sx_ref    xdut.x_ref  xs_ref  force 0  swforce
sx_fb     xdut.x_fb   xs_fb   force 0  swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
* ---- levels of X at 0.6 V peak
save v(xdut.x_ref) v(xdut.x_fb) v(env_ref) v(g_ref) v(env_fb) v(g_fb) v(err) v(fb)
+ i(vpr_ref) i(vpr_fb) i(vpr_diff)
tran 100p 0.4u
meas tran x_ref_v avg v(xdut.x_ref) from=0.3u to=0.4u
meas tran x_fb_v avg v(xdut.x_fb) from=0.3u to=0.4u
set x_ref_level = $&x_ref_v
set x_fb_level = $&x_fb_v
alter vamp_ref dc = 0
alter vamp_fb dc = 0

* ---- no RF: reference servo
alter vpr_ref acmag = 1
ac dec 20 10 3g
let driver = v(env_ref)
let load = v(g_ref)
write loop_ref_v.raw driver load
alter vpr_ref acmag = 0
alter ipr_ref acmag = 1
ac dec 20 10 3g
let probe = i(vpr_ref)
write loop_ref_i.raw probe
alter ipr_ref acmag = 0

* ---- no RF: feedback servo
alter vpr_fb acmag = 1
ac dec 20 10 3g
let driver = v(env_fb)
let load = v(g_fb)
write loop_fb_v.raw driver load
alter vpr_fb acmag = 0
alter ipr_fb acmag = 1
ac dec 20 10 3g
let probe = i(vpr_fb)
write loop_fb_i.raw probe
alter ipr_fb acmag = 0

* ---- no RF: difference amplifier
alter vpr_diff acmag = 1
ac dec 20 10 3g
let driver = v(err)
let load = v(fb)
write loop_diff_v.raw driver load
alter vpr_diff acmag = 0
alter ipr_diff acmag = 1
ac dec 20 10 3g
let probe = i(vpr_diff)
write loop_diff_i.raw probe
alter ipr_diff acmag = 0

* ---- X forced: reference servo
alter vx_ref dc = $x_ref_level
alter vx_fb dc = $x_fb_level
alter vforce dc = 1
alter vpr_ref acmag = 1
ac dec 20 10 3g
let driver = v(env_ref)
let load = v(g_ref)
write loop_ref_full_v.raw driver load
alter vpr_ref acmag = 0
alter ipr_ref acmag = 1
ac dec 20 10 3g
let probe = i(vpr_ref)
write loop_ref_full_i.raw probe
alter ipr_ref acmag = 0

* ---- X forced: feedback servo
alter vpr_fb acmag = 1
ac dec 20 10 3g
let driver = v(env_fb)
let load = v(g_fb)
write loop_fb_full_v.raw driver load
alter vpr_fb acmag = 0
alter ipr_fb acmag = 1
ac dec 20 10 3g
let probe = i(vpr_fb)
write loop_fb_full_i.raw probe

* ---- the forced operating point
op
let env_full_ref_v = v(env_ref)
let x_full_ref_v = v(xdut.x_ref)
echo x_ref_v = $x_ref_level
echo x_fb_v = $x_fb_level
print env_full_ref_v x_full_ref_v
.endc
