* ---------------------------------------------------------------------------
* core.sp  both detector channels, the drawn matched unit
* ---------------------------------------------------------------------------
.include channel.sp

* Each replica gate and its servo output are separate pins, joined at the
* top, so the loop testbench can open either servo loop on the drawn cell.
.subckt core VDD VSS RF_REF RF_FB VB VBN VBNC VBP VBPC VBS ENV_REF ENV_FB G_REF G_FB X_REF X_FB
xref  VDD  VSS  RF_REF  VB  VBN  VBNC  VBP  VBPC  VBS  ENV_REF  G_REF  X_REF  channel_open
xfb   VDD  VSS  RF_FB   VB  VBN  VBNC  VBP  VBPC  VBS  ENV_FB   G_FB   X_FB   channel_open
.ends core
