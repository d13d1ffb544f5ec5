* Birdet headroom testbench: schematic channels, equal inputs 0.1 then 0.6 V peak
* ---------------------------------------------------------------------------
* headroom.sp  tail saturation margins and follower gate shift
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/bias.sp
.include ../circuits/channel.sp
.include ../circuits/diffamp.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp_ref amp_ref  0        pwl(0 0.1  0.4u 0.1  0.401u 0.6)
eamp     amp_fb   0        amp_ref 0 1

* The channels are the schematic cell, not the drawn core, so that every
* device can be probed by its instance name.
xbias  vdd 0 en      eni     vbn  vbnc vbp  vbpc vb  vbnd  vbs  bias
xref   vdd 0 rf_ref  vb      vbn  vbnc vbp  vbpc vbs  env_ref   x_ref  channel
xfb    vdd 0 rf_fb   vb      vbn  vbnc vbp  vbpc vbs  env_fb    x_fb   channel
xdiff  vdd 0 env_ref env_fb  vcm  err  err  vbnd eni       diffamp

.control
save v(amp_ref) v(amp_fb) v(xref.xopen.xfollower.gate) v(vb)
+ @n.xref.xopen.xfollower.xtn1.nsg13_hv_nmos[vds] @n.xref.xopen.xfollower.xtn1.nsg13_hv_nmos[vdss]
+ @n.xref.xopen.xfollower.xtc1.nsg13_hv_nmos[vds] @n.xref.xopen.xfollower.xtc1.nsg13_hv_nmos[vdss]
+ @n.xref.xopen.xreplica.xtn1.nsg13_hv_nmos[vds] @n.xref.xopen.xreplica.xtn1.nsg13_hv_nmos[vdss]
+ @n.xref.xopen.xreplica.xtc1.nsg13_hv_nmos[vds] @n.xref.xopen.xreplica.xtc1.nsg13_hv_nmos[vdss]
+ @n.xref.xopen.xservo.xtp.nsg13_hv_pmos[vds] @n.xref.xopen.xservo.xtp.nsg13_hv_pmos[vdss]
+ @n.xref.xopen.xservo.xtpc.nsg13_hv_pmos[vds] @n.xref.xopen.xservo.xtpc.nsg13_hv_pmos[vdss]
+ @n.xfb.xopen.xfollower.xtn1.nsg13_hv_nmos[vds] @n.xfb.xopen.xfollower.xtn1.nsg13_hv_nmos[vdss]
+ @n.xfb.xopen.xfollower.xtc1.nsg13_hv_nmos[vds] @n.xfb.xopen.xfollower.xtc1.nsg13_hv_nmos[vdss]
+ @n.xfb.xopen.xreplica.xtn1.nsg13_hv_nmos[vds] @n.xfb.xopen.xreplica.xtn1.nsg13_hv_nmos[vdss]
+ @n.xfb.xopen.xreplica.xtc1.nsg13_hv_nmos[vds] @n.xfb.xopen.xreplica.xtc1.nsg13_hv_nmos[vdss]
+ @n.xfb.xopen.xservo.xtp.nsg13_hv_pmos[vds] @n.xfb.xopen.xservo.xtp.nsg13_hv_pmos[vdss]
+ @n.xfb.xopen.xservo.xtpc.nsg13_hv_pmos[vds] @n.xfb.xopen.xservo.xtpc.nsg13_hv_pmos[vdss]
+ @n.xdiff.xmt1.nsg13_hv_nmos[vds] @n.xdiff.xmt1.nsg13_hv_nmos[vdss]
+ @n.xref.xopen.xtracker.xmo1.nsg13_hv_nmos[ids] @n.xref.xopen.xtracker.xmo2.nsg13_hv_nmos[ids]
+ @n.xref.xopen.xtracker.xmo3.nsg13_hv_nmos[ids] @n.xref.xopen.xtracker.xmo4.nsg13_hv_nmos[ids]
+ @n.xfb.xopen.xtracker.xmo1.nsg13_hv_nmos[ids] @n.xfb.xopen.xtracker.xmo2.nsg13_hv_nmos[ids]
+ @n.xfb.xopen.xtracker.xmo3.nsg13_hv_nmos[ids] @n.xfb.xopen.xtracker.xmo4.nsg13_hv_nmos[ids]
tran 50p 0.8u

* every tail's Vds - Vdsat
let margin_ref_follower_tn1 = abs(@n.xref.xopen.xfollower.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xref.xopen.xfollower.xtn1.nsg13_hv_nmos[vdss])
let margin_ref_follower_tc1 = abs(@n.xref.xopen.xfollower.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xref.xopen.xfollower.xtc1.nsg13_hv_nmos[vdss])
let margin_ref_replica_tn1 = abs(@n.xref.xopen.xreplica.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xref.xopen.xreplica.xtn1.nsg13_hv_nmos[vdss])
let margin_ref_replica_tc1 = abs(@n.xref.xopen.xreplica.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xref.xopen.xreplica.xtc1.nsg13_hv_nmos[vdss])
let margin_ref_servo_tp = abs(@n.xref.xopen.xservo.xtp.nsg13_hv_pmos[vds]) - abs(@n.xref.xopen.xservo.xtp.nsg13_hv_pmos[vdss])
let margin_ref_servo_tpc = abs(@n.xref.xopen.xservo.xtpc.nsg13_hv_pmos[vds]) - abs(@n.xref.xopen.xservo.xtpc.nsg13_hv_pmos[vdss])
let margin_fb_follower_tn1 = abs(@n.xfb.xopen.xfollower.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xfb.xopen.xfollower.xtn1.nsg13_hv_nmos[vdss])
let margin_fb_follower_tc1 = abs(@n.xfb.xopen.xfollower.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xfb.xopen.xfollower.xtc1.nsg13_hv_nmos[vdss])
let margin_fb_replica_tn1 = abs(@n.xfb.xopen.xreplica.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xfb.xopen.xreplica.xtn1.nsg13_hv_nmos[vdss])
let margin_fb_replica_tc1 = abs(@n.xfb.xopen.xreplica.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xfb.xopen.xreplica.xtc1.nsg13_hv_nmos[vdss])
let margin_fb_servo_tp = abs(@n.xfb.xopen.xservo.xtp.nsg13_hv_pmos[vds]) - abs(@n.xfb.xopen.xservo.xtp.nsg13_hv_pmos[vdss])
let margin_fb_servo_tpc = abs(@n.xfb.xopen.xservo.xtpc.nsg13_hv_pmos[vds]) - abs(@n.xfb.xopen.xservo.xtpc.nsg13_hv_pmos[vdss])
let margin_diff_tail = abs(@n.xdiff.xmt1.nsg13_hv_nmos[vds]) - abs(@n.xdiff.xmt1.nsg13_hv_nmos[vdss])
write headroom.raw v(amp_ref) v(amp_fb)
+ margin_ref_follower_tn1 margin_ref_follower_tc1 margin_ref_replica_tn1 margin_ref_replica_tc1
+ margin_ref_servo_tp margin_ref_servo_tpc margin_fb_follower_tn1 margin_fb_follower_tc1
+ margin_fb_replica_tn1 margin_fb_replica_tc1 margin_fb_servo_tp margin_fb_servo_tpc
+ margin_diff_tail

* tracking current into Y with no RF, from the operating point at t = 0,
* where both RF sources are still at zero
let standing_ref = (@n.xref.xopen.xtracker.xmo1.nsg13_hv_nmos[ids] + @n.xref.xopen.xtracker.xmo2.nsg13_hv_nmos[ids]
+ + @n.xref.xopen.xtracker.xmo3.nsg13_hv_nmos[ids] + @n.xref.xopen.xtracker.xmo4.nsg13_hv_nmos[ids]) * 1e6
let standing_fb = (@n.xfb.xopen.xtracker.xmo1.nsg13_hv_nmos[ids] + @n.xfb.xopen.xtracker.xmo2.nsg13_hv_nmos[ids]
+ + @n.xfb.xopen.xtracker.xmo3.nsg13_hv_nmos[ids] + @n.xfb.xopen.xtracker.xmo4.nsg13_hv_nmos[ids]) * 1e6
meas tran standing_ref_ua find standing_ref at=0
meas tran standing_fb_ua find standing_fb at=0

* mean shift of the RF_REF follower gate from VB, 200 ns after the step
let gate_shift = (v(xref.xopen.xfollower.gate) - v(vb)) * 1000
meas tran gate_shift_mv avg gate_shift from=0.6u to=0.65u
.endc
