* ---------------------------------------------------------------------------
* core.sp  both detector channels, drawn as one matched unit
* ---------------------------------------------------------------------------
.include channel.sp

* ---- core with both servo loops open
.subckt core_open VDD VSS RF_REF RF_FB VB VBN VBNC VBP VBPC ENV_REF ENV_FB G_REF G_FB
xref  VDD  VSS  RF_REF  VB  VBN  VBNC  VBP  VBPC  ENV_REF  G_REF  channel_open
xfb   VDD  VSS  RF_FB   VB  VBN  VBNC  VBP  VBPC  ENV_FB   G_FB   channel_open

* ---- wire loads (estimated, removed when extracted)
* bias lines run the length of the centroid, about 300 um each
cw_vb      VB       VSS  30f
cw_vbn     VBN      VSS  30f
cw_vbnc    VBNC     VSS  30f
cw_vbp     VBP      VSS  30f
cw_vbpc    VBPC     VSS  30f
cw_rf_ref  RF_REF   VSS  15f
cw_rf_fb   RF_FB    VSS  15f
cw_env_ref ENV_REF  VSS  15f
cw_env_fb  ENV_FB   VSS  15f
.ends core_open

* ---- closed core
.subckt core VDD VSS RF_REF RF_FB VB VBN VBNC VBP VBPC ENV_REF ENV_FB
xopen  VDD  VSS  RF_REF  RF_FB  VB  VBN  VBNC  VBP  VBPC  ENV_REF  ENV_FB  ENV_REF  ENV_FB  core_open
.ends core
