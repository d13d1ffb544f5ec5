* ---------------------------------------------------------------------------
* channel.sp  pseudo-replica peak detector channel
* ---------------------------------------------------------------------------
.include follower.sp
.include replica.sp
.include servo.sp

* ---- channel with the servo loop open
.subckt channel_open VDD VSS RF VB VBN VBNC VBP VBPC OUT G
xfollower  VDD  VSS  RF  VB   VBN  VBNC  X    XF    follower
xreplica   VDD  VSS  G   Y    VBN  VBNC  replica
xservo     VDD  VSS  XF  Y    OUT  VBP   VBPC  servo

* ---- wire loads (estimated, removed when extracted)
cw_x    X    VSS  10f
cw_xf   XF   VSS  20f
cw_y    Y    VSS  20f
cw_out  OUT  VSS  20f
cw_g    G    VSS  20f
.ends channel_open

* ---- closed channel
.subckt channel VDD VSS RF VB VBN VBNC VBP VBPC ENV
xopen  VDD  VSS  RF  VB  VBN  VBNC  VBP  VBPC  ENV  ENV  channel_open
.ends channel
