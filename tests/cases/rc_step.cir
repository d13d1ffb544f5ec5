* rc_step.cir  envelope step into a 100 ns RC
* ERR settles to 1% of the step 100 ns * ln(100) = 460.5 ns after the step at 1 us
vamp amp_ref 0 pwl(0 0.1 1u 0.1 1.000001u 0.6 3u 0.6)
bdrive drive 0 v = 1.5 + v(amp_ref) - 0.1
rfilter drive err 1k
cfilter err 0 100p
.ic v(err)=1.5
.control
tran 1n 3u 0 1n
write $rawfile v(amp_ref) v(err)
.endc
.end
