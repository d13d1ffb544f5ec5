* records_slew.cir  envelope through a 20 ns RC, with carrier ripple
* ENV_REF is 1.2 V + 0.8 A through the RC, so both 10 ns edges peak at
* 0.8 * 0.5 V / 10 ns * (1 - exp(-0.5)) = 15.74 V/us, and 19.67 V/us at the input.
.csparam carrier=835e6
vamp     amp_ref   0          pwl(0 0.1  0.35u 0.1  0.36u 0.6  0.7u 0.6  0.71u 0.1)
bdrive   drive     0          v = 1.2 + 0.8 * v(amp_ref)
rfilter  drive     smooth     1k
cfilter  smooth    0          20p
benv     env_ref   0          v = v(smooth) + 3m * sin(2 * pi * 835e6 * time)
berr     err       0          v = 1.5 + v(smooth) - 1.48
bx       x         0          v = v(smooth) - 0.7
.ic v(smooth)=1.28
.control
tran 50p 1.05u
let carrier_hz = carrier + 0 * time
let node_x_ref = v(x)
write $slew v(amp_ref) v(env_ref) v(err) node_x_ref carrier_hz
write $partial v(amp_ref) v(env_ref) v(err) node_x_ref
.endc
.end
