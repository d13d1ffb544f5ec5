* records_port.cir  two RF ports of known impedance behind 50 ohm sources
* RF_REF is 20 ohm in series with 10 pF, so Z = 20 - j19.06 ohm at 835 MHz.
* RF_FB is 100 ohm in parallel with 2 pF.
.param fc=835e6 amp=0.35
.csparam carrier={fc}
vamp_ref amp_ref   0          {amp}
brf_ref  rfs_ref   0          v = v(amp_ref) * sin(2 * pi * {fc} * time)
rrf_ref  rfs_ref   rf_ref     50
vpin_ref rf_ref    port_ref   0
rser     port_ref  mid        20
cser     mid       0          10p
brf_fb   rfs_fb    0          v = v(amp_ref) * sin(2 * pi * {fc} * time)
rrf_fb   rfs_fb    rf_fb      50
vpin_fb  rf_fb     port_fb    0
rpar     port_fb   0          100
cpar     port_fb   0          2p
.control
tran 5p 0.3u 0 5p
let carrier_hz = carrier + 0 * time
let pin_ref = i(vpin_ref)
let pin_fb = i(vpin_fb)
write $rawfile v(amp_ref) v(rf_ref) v(rf_fb) pin_ref pin_fb carrier_hz
.endc
.end
