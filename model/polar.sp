* Birdet polar loop: fitted model, loop filter, supply modulator, PA and coupler
* ---------------------------------------------------------------------------
* polar.sp  fitted model in the amplitude-feedback loop
* ---------------------------------------------------------------------------
* Run by model/polar.py with -D tstep=STEP, on a copy whose model include
* and .param values are rewritten. Run here as it stands, it needs the tt
* fit of make fit under build/model/fit and a .spiceinit that loads birdet.osdi.
.include ../benches/fixture.sp
.include ../build/model/fit/spec/model/tt/model_fitted.sp

* ---- envelope on RF_REF and run length
.param vdd      = 3.3
.param f_am     = 1e6
.param amp_mid  = 0.3
.param amp_am   = 0.15
.param step_amp = 0
.param step_at  = 1u
.param periods  = 6

* ---- loop filter (f_int / jf)(1 + jf / f_lead)(1 + f_second / jf) on ERR - VCM
.param f_int    = 14.2e6
.param f_lead   = 0
.param f_second = 0

* ---- supply modulator, PA and coupler
.param v_mid    = 1.65
.param v_low    = 0.2
.param v_high   = 3.3
.param mod_bw   = 20e6
.param pa_gain  = 4
.param coupling = {amp_mid / (pa_gain * v_mid)}

* f_lead = 0 selects a plain integrator. The proportional gain is set to 0
* then, to avoid a division by zero.
.param k_prop   = {f_lead > 0 ? f_int / f_lead : 0}
.param two_pi   = 6.283185307179586
.param t_stop   = {periods / f_am}
.csparam t_stop  = {t_stop}
.csparam am_rate = {f_am}

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
bamp_ref amp_ref  0        v = {amp_mid} + {amp_am} * sin(2 * pi * {f_am} * time)
+                              + {step_amp} * min(max((time - {step_at}) / 1n, 0), 1)

xmodel  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet_model

* ---- loop filter
gint1    0        int1     err      vcm      {two_pi * f_int * 1n}
cint1    int1     0        1n
bstage1  stage1   0        v = {k_prop} * (v(err) - v(vcm)) + v(int1)
gint2    0        int2     stage1   0        {two_pi * f_second * 1n}
cint2    int2     0        1n
bcmd     cmd      0        v = {v_mid} + v(stage1) + v(int2)

* ---- supply modulator, first order and clamped
bset     set      0        v = min(max(v(cmd), {v_low}), {v_high})
rmod     set      vpa      {1 / (two_pi * mod_bw * 1n)}
cmod     vpa      0        1n

* ---- PA and coupler, amplitude proportional to the supply
bamp_fb  amp_fb   0        v = {pa_gain * coupling} * v(vpa)

* The integrators start empty, so the modulator starts at v_mid and RF_FB
* at amp_mid. Without .ic the operating point has no DC path to set them.
.ic v(int1)=0 v(int2)=0

.control
save v(amp_ref) v(amp_fb) v(err) v(vcm) v(cmd) v(vpa)
tran $tstep $&t_stop
let am_hz = am_rate + 0 * time
write polar.raw v(amp_ref) v(amp_fb) v(err) v(vcm) v(cmd) v(vpa) am_hz
.endc
