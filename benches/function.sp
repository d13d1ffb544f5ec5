* Birdet function testbench: RF_REF 0.6 V and RF_FB 0.1 V peak, then swapped
* ---------------------------------------------------------------------------
* function.sp  conversion gain and supply current
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.6  0.4u 0.6  0.41u 0.1)
vamp_fb  amp_fb   0        pwl(0 0.1  0.4u 0.1  0.41u 0.6)

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

* ERR settles well within 0.4 us of the start, so the first state is held
* that long, which keeps the swap at a whole number of carrier periods. The
* supply current still creeps up by about 10 uA after the swap, so the
* second state keeps its 0.6 us and the current its 0.5 us window.
.control
save v(amp_ref) v(amp_fb) v(err) i(vsup)
tran 50p 1.0u
write function.raw v(amp_ref) v(amp_fb) v(err) i(vsup)
.endc
