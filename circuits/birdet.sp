* ---------------------------------------------------------------------------
* birdet.sp  matched dual RF envelope detector, top level
* ---------------------------------------------------------------------------
.include bias.sp
.include core.sp
.include diffamp.sp

* ---- top with the three feedback loops open
* G_REF and G_FB are the replica gates, IN_REF and IN_FB the difference
* amplifier's inputs, and FB the far end of its feedback network. The
* loop-gain testbench probes between each servo output and all that it
* drives, because the difference amplifier returns to the servo through
* the bias lines as well as through the replica.
.subckt birdet_open VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB G_REF G_FB IN_REF IN_FB FB
xbias  VDD  VSS  EN      ENI     VBN     VBNC    VBP    VBPC   VB     VBND   VBS    bias
xcore  VDD  VSS  RF_REF  RF_FB   VB      VBN     VBNC   VBP    VBPC   VBS    ENV_REF  ENV_FB  G_REF  G_FB  X_REF  X_FB  core
xdiff  VDD  VSS  IN_REF  IN_FB   VCM     ERR     FB     VBND   ENI    diffamp

* ---- wire loads (estimated)
* bias lines from the reference to the core and the difference amplifier, about 200 um
cw_vb    VB       VSS  20f
cw_vbn   VBN      VSS  20f
cw_vbnd  VBND     VSS  20f
cw_vbnc  VBNC     VSS  20f
cw_vbp   VBP      VSS  20f
cw_vbpc  VBPC     VSS  20f
cw_vbs   VBS      VSS  20f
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
* The straps join each replica gate and difference-amplifier input to
* its servo output and close the difference amplifier's feedback.
.subckt birdet VDD VSS EN VCM RF_REF RF_FB ERR ENV_REF ENV_FB
xopen  VDD  VSS  EN  VCM  RF_REF  RF_FB  ERR  ENV_REF  ENV_FB  ENV_REF  ENV_FB  ENV_REF  ENV_FB  ERR  birdet_open
.ends birdet
