* two_pole_loop.cir  known loop behind a double-injection probe
* T(s) = 90.909 / ((1 + s/w1)(1 + s/w2)), w1 = 2 pi 1 MHz, w2 = 2 pi 22 MHz (1 kohm || 10 kohm with 7.958 pF)
gfirst  a 0 ampin 0 1m
rfirst  a 0 100k
cfirst  a 0 1.59155p
gsecond ampout 0 a 0 -1m
rsecond ampout 0 1k
csecond ampout 0 7.957747p
rinput  ampin 0 10k
vprobe  ampin ampout dc 0 ac 0
iprobe  0 ampout dc 0 ac 0
.control
alter vprobe acmag = 1
ac dec 40 1k 1g
let driver = v(ampout)
let load = v(ampin)
write $rawv driver load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let probe = i(vprobe)
write $rawi probe
.endc
.end
