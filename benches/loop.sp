* Birdet loop testbench: double injection into each feedback loop, no RF
* ---------------------------------------------------------------------------
* loop.sp  loop gain of both servo loops and the difference amplifier
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb g_ref g_fb fb  birdet_open

* ---- probes: voltage in series towards the load side, current into the driver side
vpr_ref   g_ref    env_ref  dc 0 ac 0
ipr_ref   0        env_ref  dc 0 ac 0
vpr_fb    g_fb     env_fb   dc 0 ac 0
ipr_fb    0        env_fb   dc 0 ac 0
vpr_diff  fb       err      dc 0 ac 0
ipr_diff  0        err      dc 0 ac 0

.control
* reference servo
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

* feedback servo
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

* difference amplifier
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
.endc
