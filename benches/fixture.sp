* ---------------------------------------------------------------------------
* fixture.sp  sources and loads shared by the testbenches
* ---------------------------------------------------------------------------
.param fc=835e6

* ---- supply filter (source vsup is the bench's own)
rsup     vsupply  vdd_l    0.5
lsup     vdd_l    vdd      1n

* ---- common-mode reference
vcm_src  vcm_s    0        1.5
rcm      vcm_s    vcm      50

* ---- RF sources, open-circuit peak follows v(amp_ref) and v(amp_fb)
brf_ref  rfs_ref  0        v = v(amp_ref) * sin(2 * pi * {fc} * time)
rrf_ref  rfs_ref  rf_ref   50
brf_fb   rfs_fb   0        v = v(amp_fb) * sin(2 * pi * {fc} * time)
rrf_fb   rfs_fb   rf_fb    50

* ---- output loads
cerr     err      0        2p
rerr     err      0        50k
cenv_ref env_ref  0        1p
cenv_fb  env_fb   0        1p
