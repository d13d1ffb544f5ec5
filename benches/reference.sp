* ---------------------------------------------------------------------------
* reference.sp  copy of the reference resistor for I_REF
* ---------------------------------------------------------------------------
* I_REF is V(KRES) times i(vrcopy) / 40 mV, so the current is judged at the
* corner's sheet resistance and temperature. 40 mV is about V(KRES) in
* operation.
vrcopy   rcopy    0        40m
xrcopy   rcopy    0   0    rppd w=2u l=32.7u
