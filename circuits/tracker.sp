* ---------------------------------------------------------------------------
* tracker.sp  one-sided transconductor for the replica tail
* ---------------------------------------------------------------------------
.subckt tracker VDD VSS XF X0 OUT VBN VBP VBPC

* ---- sense loop tail, 20 uA
xst   sts    VBP    VDD    VDD    sg13_hv_pmos  w=40u  l=4u    ; four reference units
xstc  stail  VBPC   sts    VDD    sg13_hv_pmos  w=40u  l=1u

* ---- sense pair, XF against S
* 4 x 80 um2 a side, as the servo's pair, for offset
xsx1  sd     XF     stail  stail  sg13_hv_pmos  w=40u  l=2u
xsx2  sd     XF     stail  stail  sg13_hv_pmos  w=40u  l=2u
xsx3  sd     XF     stail  stail  sg13_hv_pmos  w=40u  l=2u
xsx4  sd     XF     stail  stail  sg13_hv_pmos  w=40u  l=2u
xss1  so     S      stail  stail  sg13_hv_pmos  w=40u  l=2u
xss2  so     S      stail  stail  sg13_hv_pmos  w=40u  l=2u
xss3  so     S      stail  stail  sg13_hv_pmos  w=40u  l=2u
xss4  so     S      stail  stail  sg13_hv_pmos  w=40u  l=2u
xsmd  sd     sd     VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xsmo  so     sd     VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xcso  so     VSS           cap_cmim  w=20u  l=20u           ; 0.6 pF: dominant pole of the sense loop

* ---- level shift and follower onto S
xls   VSS    so     H      H      sg13_hv_pmos  w=4u   l=1u    ; lifts so by a PMOS Vgs to reach the follower gate
xhl   hs     VBP    VDD    VDD    sg13_hv_pmos  w=10u  l=4u
xhlc  H      VBPC   hs     VDD    sg13_hv_pmos  w=10u  l=1u
xmf   VDD    H      S      VSS    sg13_hv_nmos  w=40u  l=0.5u  ; sources up to 0.3 mA into R with a low Vgs
* 5 uA keeps the follower on with no RF, so the sense loop never opens
xsb   S      VBN    VSS    VSS    sg13_hv_nmos  w=10u  l=4u

* ---- gain resistor, S to T
* 1.9 kohm of rppd against the reference's rppd sets k n I1, so k goes as
* 1/T; four units average the width and length errors.
xr1   S      r1     VSS    rppd   w=4u  l=7.2u  b=0
xr2   r1     r2     VSS    rppd   w=4u  l=7.2u  b=0
xr3   r2     r3     VSS    rppd   w=4u  l=7.2u  b=0
xr4   r3     T      VSS    rppd   w=4u  l=7.2u  b=0

* ---- reference loop tail, 10 uA
xrt   rts    VBP    VDD    VDD    sg13_hv_pmos  w=20u  l=4u
xrtc  rtail  VBPC   rts    VDD    sg13_hv_pmos  w=20u  l=1u

* ---- reference pair, T against X0
xrt1  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt2  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt3  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt4  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx1  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx2  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx3  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx4  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrmd  rd     rd     VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xrmo  G      rd     VSS    VSS    sg13_hv_nmos  w=10u  l=4u
xcg   G      gz            cap_cmim  w=14u  l=14u           ; 0.3 pF and 3 kohm: pole-zero of the reference loop
xrg   gz     T      VSS    rppd   w=2u  l=22u  b=0

* ---- sink and its copy into OUT
* interleaved units so that the copy matches the sink between channels
xmt1  T      G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmo1  OUT    G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmt2  T      G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmo2  OUT    G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmt3  T      G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmo3  OUT    G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmt4  T      G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u
xmo4  OUT    G      VSS    VSS    sg13_hv_nmos  w=10u  l=1u

.ends tracker
