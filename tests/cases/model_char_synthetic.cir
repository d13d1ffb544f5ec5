* model_char_synthetic.cir  characterisation record with known answers
* Each pin loads its 50 ohm source with 0.78 pF in parallel with 2 kohm.
* ENV = 1.2 + 0.8 A + 0.2 A^2 + 0.001 v(rf) behind a 15 ns RC (RF_REF)
* or 20 ns (RF_FB); ERR = VCM + 0.95 (ENV_REF - ENV_FB) + 2 mV behind 17 ns.
.param fc=835e6
vamp_ref amp_ref  0        pwl(0 0.225   0.4u 0.225  0.44u 0.1    0.61u 0.1    0.69u 0.35
+                              0.86u 0.35 0.94u 0.6    1.11u 0.6   1.15u 0.475  1.32u 0.475)
vamp_fb  amp_fb   0        pwl(0 0.475   0.4u 0.475  0.44u 0.6    0.61u 0.6    0.69u 0.35
+                              0.86u 0.35 0.94u 0.1    1.11u 0.1   1.15u 0.225  1.32u 0.225)

brf_ref  rfs_ref  0        v = v(amp_ref) * sin(2 * pi * {fc} * time)
rrf_ref  rfs_ref  rf_ref   50
cin_ref  rf_ref   0        0.78p
rin_ref  rf_ref   0        2k
brf_fb   rfs_fb   0        v = v(amp_fb) * sin(2 * pi * {fc} * time)
rrf_fb   rfs_fb   rf_fb    50
cin_fb   rf_fb    0        0.78p
rin_fb   rf_fb    0        2k

bst_ref  st_ref   0        v = 1.2 + 0.8 * v(amp_ref) + 0.2 * v(amp_ref) * v(amp_ref)
rpl_ref  st_ref   pl_ref   1k
cpl_ref  pl_ref   0        15p
benv_ref env_ref  0        v = v(pl_ref) + 0.001 * v(rf_ref)
bst_fb   st_fb    0        v = 1.2 + 0.8 * v(amp_fb) + 0.2 * v(amp_fb) * v(amp_fb)
rpl_fb   st_fb    pl_fb    1k
cpl_fb   pl_fb    0        20p
benv_fb  env_fb   0        v = v(pl_fb) + 0.001 * v(rf_fb)

vcm      vcm      0        1.5
bdiff    dst      0        v = v(vcm) + 0.002 + 0.95 * (v(env_ref) - v(env_fb))
rdiff    dst      err      1k
cdiff    err      0        17p
vsup     vsupply  0        3.3
rload    vsupply  0        4.125k

.ic v(pl_ref)=1.39012 v(pl_fb)=1.62512 v(err)=1.27875
.control
tran 50p 1.32u
write $rawfile v(amp_ref) v(amp_fb) v(rfs_ref) v(rfs_fb) v(rf_ref) v(rf_fb)
+ v(env_ref) v(env_fb) v(err) v(vcm) i(vsup)
.endc
.end
