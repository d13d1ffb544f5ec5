* ---------------------------------------------------------------------------
* follower.sp  RF source-follower peak detector
* ---------------------------------------------------------------------------
.subckt follower VDD VSS RF VB VBN VBNC X XF

* ---- coupling capacitor, 6 x 2 pF
* 2 pF units: C_C of 12 pF averages plate mismatch over six draws.
* The top plate is on the gate, so the bottom plate's substrate
* capacitance loads the 50 ohm source and not the gate.
xcc1  gate   RF     cap_cmim  w=36.5u  l=36.5u
xcc2  gate   RF     cap_cmim  w=36.5u  l=36.5u
xcc3  gate   RF     cap_cmim  w=36.5u  l=36.5u
xcc4  gate   RF     cap_cmim  w=36.5u  l=36.5u
xcc5  gate   RF     cap_cmim  w=36.5u  l=36.5u
xcc6  gate   RF     cap_cmim  w=36.5u  l=36.5u

* ---- gate bias
* 1.55 kohm: R_B C_C is 19 ns at tt and 30 ns at slow_cold. The gate's
* rectified current shifts it through R_B, and a slower shift left the
* one-pole envelope model short of the 1 MHz AM gain at slow_cold.
xrb   gate   VB     VSS    rhigh  w=4u  l=4.2u  b=0

* ---- follower M1, 8 finger groups
* 800/0.5 um: weak inversion at 25 uA keeps the peak law close to exponential.
* Two 50 um fingers a group keep the extracted device count low.
xm1   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm2   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm3   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm4   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm5   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm6   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm7   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm8   VDD    gate   X      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2

* ---- hold capacitor, 4 x 1 pF
* 4 pF: carrier droop I1 T / C_H near 7.5 mV
xch1  X      VSS    cap_cmim  w=25.8u  l=25.8u
xch2  X      VSS    cap_cmim  w=25.8u  l=25.8u
xch3  X      VSS    cap_cmim  w=25.8u  l=25.8u
xch4  X      VSS    cap_cmim  w=25.8u  l=25.8u

* ---- tail I1, 5 x 5 uA
* reference density units, matched against the replica tail
xtn1  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn2  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn3  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn4  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn5  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtc1  X      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc2  X      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc3  X      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc4  X      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc5  X      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u

* ---- carrier filter
* 1.6 kohm and 2 pF: pole near 40 MHz with the servo input pair on XF
xrf   X      XF     VSS    rppd   w=2u  l=12u  b=0
xcf1  XF     VSS    cap_cmim  w=25.8u  l=25.8u
xcf2  XF     VSS    cap_cmim  w=25.8u  l=25.8u

.ends follower
