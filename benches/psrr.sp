* Birdet supply rejection testbench: 1 V AC on VDD at RF idle, then supply tones with the carrier on
* ---------------------------------------------------------------------------
* psrr.sp  ERR supply rejection, small-signal and with the carrier on
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp
.param ripple=0 amp=0.35
.csparam ripple={ripple}
.csparam amp={amp}
.csparam carrier={fc}

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        0
vamp_fb  amp_fb   0        0

* ---- supply disturbance after the fixture's 0.5 ohm and 1 nH
* EN stays on the quiet supply, so only the VDD pin carries the disturbance.
vac      vdd      vdd_ac   dc 0  ac 1
vtone1   vdd_ac   vdd_t1   sin(0 {ripple} 1meg)
vtone2   vdd_t1   vdd_pin  sin(0 {ripple} 10meg)

xdut  vdd_pin 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(err) v(env_ref) v(env_fb) v(vdd_pin)
ac dec 40 10k 100meg
write psrr_ac.raw v(err) v(env_ref) v(env_fb) v(vdd_pin)

* A zero ripple skips the transient, so corner and mismatch sweeps of the
* AC curve stay cheap.
if ripple > 0
  alter vamp_ref dc = $&amp
  alter vamp_fb dc = $&amp
  tran 50p 1.3u
  let carrier_hz = carrier + 0 * time
  write psrr_tran.raw v(err) v(vdd_pin) carrier_hz
end
.endc
