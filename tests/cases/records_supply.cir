* records_supply.cir  supply rejection of known networks, AC and with two tones
* ERR is 1/100 of the supply ripple through a 10 MHz low-pass: 40.04 dB at
* 1 MHz and 43.01 dB at 10 MHz. ENV_REF is 1/50 of it (33.98 dB) and ENV_FB
* 1/52.63, so their difference is 1/1000 (60 dB).
* ERR also carries a carrier ripple, a settling tail and 2 uV at 5 MHz.
.param ripple=10m
.csparam carrier=835e6
vsupply  vdd       0          3.3
vac      vdd       vdd_ac     dc 0  ac 1
vtone1   vdd_ac    vdd_t1     sin(0 {ripple} 1meg)
vtone2   vdd_t1    vdd_pin    sin(0 {ripple} 10meg)
rlp      vdd_pin   lp         1k
clp      lp        0          15.9155p
eerr     share     0          lp  0  0.01
berr     err       0          v = 1.5 + v(share) + 0.2m * sin(2 * pi * 835e6 * time)
+                             + 1m * exp(-time / 30n) + 2u * sin(2 * pi * 5e6 * time)
eenv_ref env_ref   0          vdd_pin  0  0.02
eenv_fb  env_fb    0          vdd_pin  0  0.019
.control
ac dec 40 10k 100meg
write $psrr_ac v(err) v(env_ref) v(env_fb) v(vdd_pin)
tran 50p 1.3u
let carrier_hz = carrier + 0 * time
write $psrr_tran v(err) v(vdd_pin) carrier_hz
.endc
.end
