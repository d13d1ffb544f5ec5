* Birdet input impedance testbench: RF_REF and RF_FB at {amp} V peak and {fc}
* ---------------------------------------------------------------------------
* impedance.sp  large-signal input impedance of both RF pins
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param amp=0.35 step=50p
.csparam carrier={fc}
.csparam step={step}

* A 50 ps step reads the pin capacitance about 2 % high and the parallel
* resistance about 6 % low at 835 MHz. Run --at step=25p to quarter that.

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        {amp}
vamp_fb  amp_fb   0        {amp}

* ---- pin current probes
vpin_ref rf_ref   rf_ref_pin  0
vpin_fb  rf_fb    rf_fb_pin   0

xdut  vdd 0 en vcm rf_ref_pin rf_fb_pin err env_ref env_fb  birdet

.control
save v(amp_ref) v(rf_ref) v(rf_fb) i(vpin_ref) i(vpin_fb)
tran $&step 0.3u

* The carrier frequency goes into the raw file, so the post script uses
* the deck's own value.
let carrier_hz = carrier + 0 * time
let pin_ref = i(vpin_ref)
let pin_fb = i(vpin_fb)
write impedance.raw v(amp_ref) v(rf_ref) v(rf_fb) pin_ref pin_fb carrier_hz
.endc
