* Birdet staircase testbench: equal inputs stepped 0.1 to 0.6 V peak at 835 MHz
* ---------------------------------------------------------------------------
* staircase.sp  systematic ERR, linearity and headroom
* ---------------------------------------------------------------------------
.include fixture.sp
.include ../circuits/birdet.sp

vsup     vsupply  0        {vdd}
ren      vsupply  en       1k
vamp     amp_ref  0        pwl(0 0.1  0.3u 0.1  0.31u 0.2  0.6u 0.2  0.61u 0.3  0.9u 0.3
+                              0.91u 0.4  1.2u 0.4  1.21u 0.5  1.5u 0.5  1.51u 0.6  1.8u 0.6)
eamp     amp_fb   0        amp_ref 0 1

xdut  vdd 0 en vcm rf_ref rf_fb err env_ref env_fb  birdet

.control
save v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ v(xdut.xopen.xcore.xref.x) v(xdut.xopen.xcore.xfb.x) v(xdut.xopen.vb)
+ @n.xdut.xopen.xcore.xref.xfollower.xtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xref.xfollower.xtn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xref.xfollower.xtc1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xref.xfollower.xtc1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xref.xreplica.xtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xref.xreplica.xtn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xref.xreplica.xtc1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xref.xreplica.xtc1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xref.xservo.xtp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xref.xservo.xtp.nsg13_hv_pmos[vdss]
+ @n.xdut.xopen.xcore.xref.xservo.xtpc.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xref.xservo.xtpc.nsg13_hv_pmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xfollower.xtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xfb.xfollower.xtn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xfollower.xtc1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xfb.xfollower.xtc1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xreplica.xtn1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xfb.xreplica.xtn1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xreplica.xtc1.nsg13_hv_nmos[vds] @n.xdut.xopen.xcore.xfb.xreplica.xtc1.nsg13_hv_nmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xservo.xtp.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xfb.xservo.xtp.nsg13_hv_pmos[vdss]
+ @n.xdut.xopen.xcore.xfb.xservo.xtpc.nsg13_hv_pmos[vds] @n.xdut.xopen.xcore.xfb.xservo.xtpc.nsg13_hv_pmos[vdss]
+ @n.xdut.xopen.xdiff.xmt1.nsg13_hv_nmos[vds] @n.xdut.xopen.xdiff.xmt1.nsg13_hv_nmos[vdss]
tran 50p 1.8u

* headroom: every tail's Vds - Vdsat, X of both channels and VB
let margin_ref_follower_tn1 = abs(@n.xdut.xopen.xcore.xref.xfollower.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xfollower.xtn1.nsg13_hv_nmos[vdss])
let margin_ref_follower_tc1 = abs(@n.xdut.xopen.xcore.xref.xfollower.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xfollower.xtc1.nsg13_hv_nmos[vdss])
let margin_ref_replica_tn1 = abs(@n.xdut.xopen.xcore.xref.xreplica.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xreplica.xtn1.nsg13_hv_nmos[vdss])
let margin_ref_replica_tc1 = abs(@n.xdut.xopen.xcore.xref.xreplica.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xreplica.xtc1.nsg13_hv_nmos[vdss])
let margin_ref_servo_tp = abs(@n.xdut.xopen.xcore.xref.xservo.xtp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xservo.xtp.nsg13_hv_pmos[vdss])
let margin_ref_servo_tpc = abs(@n.xdut.xopen.xcore.xref.xservo.xtpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xref.xservo.xtpc.nsg13_hv_pmos[vdss])
let margin_fb_follower_tn1 = abs(@n.xdut.xopen.xcore.xfb.xfollower.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xfollower.xtn1.nsg13_hv_nmos[vdss])
let margin_fb_follower_tc1 = abs(@n.xdut.xopen.xcore.xfb.xfollower.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xfollower.xtc1.nsg13_hv_nmos[vdss])
let margin_fb_replica_tn1 = abs(@n.xdut.xopen.xcore.xfb.xreplica.xtn1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xreplica.xtn1.nsg13_hv_nmos[vdss])
let margin_fb_replica_tc1 = abs(@n.xdut.xopen.xcore.xfb.xreplica.xtc1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xreplica.xtc1.nsg13_hv_nmos[vdss])
let margin_fb_servo_tp = abs(@n.xdut.xopen.xcore.xfb.xservo.xtp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xservo.xtp.nsg13_hv_pmos[vdss])
let margin_fb_servo_tpc = abs(@n.xdut.xopen.xcore.xfb.xservo.xtpc.nsg13_hv_pmos[vds]) - abs(@n.xdut.xopen.xcore.xfb.xservo.xtpc.nsg13_hv_pmos[vdss])
let margin_diff_tail = abs(@n.xdut.xopen.xdiff.xmt1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xopen.xdiff.xmt1.nsg13_hv_nmos[vdss])
let node_x_ref = v(xdut.xopen.xcore.xref.x)
let node_x_fb = v(xdut.xopen.xcore.xfb.x)
let node_vb = v(xdut.xopen.vb)
write staircase.raw v(amp_ref) v(amp_fb) v(env_ref) v(env_fb) v(err) v(vcm)
+ margin_ref_follower_tn1 margin_ref_follower_tc1 margin_ref_replica_tn1 margin_ref_replica_tc1
+ margin_ref_servo_tp margin_ref_servo_tpc margin_fb_follower_tn1 margin_fb_follower_tc1
+ margin_fb_replica_tn1 margin_fb_replica_tc1 margin_fb_servo_tp margin_fb_servo_tpc
+ margin_diff_tail node_x_ref node_x_fb node_vb
.endc
