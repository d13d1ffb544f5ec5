* polar_known.cir  coupler amplitude with a known tracking error
* error = 3 mV + 9 mV sin(w t + 0.7) after a start-up bump that ends at 0.8 us
* in % of 0.3 V: mean 1, high 4, low -2, peak 4, rms 100 sqrt(9e-6 + 40.5e-6) / 0.3
bref amp_ref 0 v = 0.3 + 0.15 * sin(2 * pi * 1e6 * time)
bfb  amp_fb  0 v = v(amp_ref) + 0.003 + 0.009 * sin(2 * pi * 1e6 * time + 0.7)
+                  + (time < 0.8u ? 0.06 * sin(pi * time / 0.8u) ^ 2 : 0)
.control
tran 1n 4u 0 1n
let am_hz = 1e6 + 0 * time
write $rawfile v(amp_ref) v(amp_fb) am_hz
.endc
.end
