* ---------------------------------------------------------------------------
* channel.sp  pseudo-replica peak detector channel
* ---------------------------------------------------------------------------
.include follower.sp
.include replica.sp
.include servo.sp
.include tracker.sp

* ---- channel with the servo loop open
* OUT is the servo output and G the replica gate.
.subckt channel_open VDD VSS RF VB VBN VBNC VBP VBPC VBS OUT G X
xfollower  VDD  VSS  RF  VB   VBN  VBNC  X    XF    follower
xreplica   VDD  VSS  G   Y    VBN  VBNC  replica
xservo     VDD  VSS  XF  Y    OUT  VBP   VBPC  servo
xtracker   VDD  VSS  XF  VBS  Y    VBN   VBP   VBPC  tracker
.ends channel_open

* ---- closed channel
.subckt channel VDD VSS RF VB VBN VBNC VBP VBPC VBS ENV X
xopen  VDD  VSS  RF  VB  VBN  VBNC  VBP  VBPC  VBS  ENV  ENV  X  channel_open
.ends channel
