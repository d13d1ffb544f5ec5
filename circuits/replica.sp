* ---------------------------------------------------------------------------
* replica.sp  DC replica of the follower
* ---------------------------------------------------------------------------
.subckt replica VDD VSS G Y VBN VBNC

* ---- replica M2, 8 finger groups
* same instances as M1 so that Vgs and body effect cancel
xm1   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm2   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm3   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm4   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm5   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm6   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm7   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2
xm8   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=2

* ---- tail I2, 5 x 5 uA
xtn1  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn2  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn3  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn4  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtn5  tail   VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xtc1  Y      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc2  Y      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc3  Y      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc4  Y      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u
xtc5  Y      VBNC   tail   VSS    sg13_hv_nmos  w=10u  l=1u

.ends replica
