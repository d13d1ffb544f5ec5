* ---------------------------------------------------------------------------
* replica.sp  DC replica of the follower
* ---------------------------------------------------------------------------
.subckt replica VDD VSS G Y VBN VBNC

* ---- replica M2, 8 finger groups
* same instances as M1 so that Vgs and body effect cancel
xm1   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm2   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm3   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm4   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm5   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm6   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm7   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10
xm8   VDD    G      Y      VSS    sg13_hv_nmos  w=100u  l=0.5u  ng=10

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

* ---- wire loads (estimated, removed when extracted)
cw_g     G      VSS  20f
cw_y     Y      VSS  20f
cw_tail  tail   VSS  10f
cw_vbn   VBN    VSS  10f
cw_vbnc  VBNC   VSS  10f

.ends replica
