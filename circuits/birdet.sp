* ---------------------------------------------------------------------------
* birdet.sp  matched dual RF envelope detector, top level
* ---------------------------------------------------------------------------
.include bias.sp
.include core.sp
.include diffamp.sp

* ---- top with the three feedback loops open
* G_REF and G_FB are the replica gates and FB the far end of the
* difference amplifier's feedback network; the loop-gain testbench
* probes between each of them and its driver.
.subckt birdet_open VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB G_REF G_FB FB
xbias  VDD  VSS  EN      ENI     VBN     VBNC    VBP    VBPC   VB     VBND   bias
xcore  VDD  VSS  RF_REF  RF_FB   VB      VBN     VBNC   VBP    VBPC   ENV_REF  ENV_FB  G_REF  G_FB  X_REF  X_FB  core
xdiff  VDD  VSS  ENV_REF ENV_FB  VCM     ERR     FB     VBND   ENI    diffamp

* ---- wire loads (estimated)
* bias lines from the reference to the core and the difference amplifier, about 200 um
cw_vb    VB       VSS  20f
cw_vbn   VBN      VSS  20f
cw_vbnd  VBND     VSS  20f
cw_vbnc  VBNC     VSS  20f
cw_vbp   VBP      VSS  20f
cw_vbpc  VBPC     VSS  20f
cw_eni   ENI      VSS  20f
cw_envr  ENV_REF  VSS  20f
cw_envf  ENV_FB   VSS  20f
cw_gr    G_REF    VSS  10f
cw_gf    G_FB     VSS  10f
cw_err   ERR      VSS  10f
cw_fb    FB       VSS  10f
cw_vcm   VCM      VSS  10f
cw_en    EN       VSS  10f
.ends birdet_open

* ---- closed top
* The straps join each replica gate to its servo output and close the
* difference amplifier's feedback.
.subckt birdet VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB
xopen  VDD  VSS  EN  VCM  RF_REF  RF_FB  ERR  ENV_REF  ENV_FB  ENV_REF  ENV_FB  ERR  birdet_open
.ends birdet
