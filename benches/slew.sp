* Birdet slew testbench: RF_REF envelope 0.1 to 0.6 V peak and back with 10 ns edges, RF_FB steady at 0.35 V
* ---------------------------------------------------------------------------
* slew.sp  largest envelope rate that ENV_REF and ERR follow
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.csparam carrier={fc}

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.1  0.35u 0.1  0.36u 0.6  0.7u 0.6  0.71u 0.1)
vamp_fb  amp_fb   0        0.35

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(env_ref) v(err) v(xdut.xopen.x_ref)
tran 50p 1.05u
let carrier_hz = carrier + 0 * time
let node_x_ref = v(xdut.xopen.x_ref)
write slew.raw v(amp_ref) v(env_ref) v(err) node_x_ref carrier_hz
.endc
