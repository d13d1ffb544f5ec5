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

* L=13u and about the current density of the servo's mirror, for offset.
* Its offset goes as 1/L here, so width would add only gate capacitance,
* which lowers the mirror pole inside both local loops.
xsmd  sd     sd     VSS    VSS    sg13_hv_nmos  w=12u  l=13u
xsmo  so     sd     VSS    VSS    sg13_hv_nmos  w=12u  l=13u

* 1.35 pF with a 5.2 kohm zero: at least 60 deg from no RF to 0.6 V peak
xcso  so     sz            cap_cmim  w=30u  l=30u
xrz   sz     VSS    VSS    rppd   w=1u  l=20u  b=0

* ---- level shift and follower onto S
xls   VSS    so     H      H      sg13_hv_pmos  w=4u   l=1u    ; lifts so by a PMOS Vgs to reach the follower gate
xhl   hs     VBP    VDD    VDD    sg13_hv_pmos  w=10u  l=4u
xhlc  H      VBPC   hs     VDD    sg13_hv_pmos  w=10u  l=1u
xmf   VDD    H      S      VSS    sg13_hv_nmos  w=40u  l=0.5u  ng=2  ; sources up to 0.3 mA into R with a low Vgs

* 20 uA keeps the follower on with no RF. At 5 uA its 1/gm against
* the capacitance at S and T left the sense loop 14 deg with no RF.
xsb   S      VBN    VSS    VSS    sg13_hv_nmos  w=40u  l=4u

* ---- gain resistor, S to T
* 1.6 kohm of rppd against the reference's rppd sets k n I1, so k goes as
* 1/T. The unit length sets k, chosen on the staircase at three corners.
* Wide units keep the width error small, and four of them average the rest.
xr1   S      r1     VSS    rppd   w=8u  l=12.4u  b=0
xr2   r1     r2     VSS    rppd   w=8u  l=12.4u  b=0
xr3   r2     r3     VSS    rppd   w=8u  l=12.4u  b=0
xr4   r3     T      VSS    rppd   w=8u  l=12.4u  b=0

* ---- reference loop tail, 40 uA
* The long copy's gate loads G, so the pair's gm sets the loop's speed at
* low amplitude, where a slow loop lags the envelope model's one pole.
xrt   rts    VBP    VDD    VDD    sg13_hv_pmos  w=80u  l=4u
xrtc  rtail  VBPC   rts    VDD    sg13_hv_pmos  w=80u  l=1u

* ---- reference pair, T against X0
xrt1  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt2  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt3  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrt4  rd     T      rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx1  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx2  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx3  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrx4  G      X0     rtail  rtail  sg13_hv_pmos  w=40u  l=2u
xrmd  rd     rd     VSS    VSS    sg13_hv_nmos  w=12u  l=13u
xrmo  G      rd     VSS    VSS    sg13_hv_nmos  w=12u  l=13u

* Miller network round Mt. Its capacitance grows with Mt's gm, which
* holds the crossover near 8 MHz at 0.6 V peak.
xcg   G      gz            cap_cmim  w=20u  l=20u
xrg   gz     T      VSS    rppd   w=1u  l=20u  b=0

* ---- standing current into T
* Half a reference unit keeps Mt and both loops conducting when XF sits
* at X0, at the cost of 2.5 uA in I2 (about 3 mV on ENV with no RF).
xsi   tis    VBP    VDD    VDD    sg13_hv_pmos  w=5u   l=4u
xsic  T      VBPC   tis    VDD    sg13_hv_pmos  w=5u   l=1u

* ---- sink and its copy into OUT
* long units interleaved so that the copy matches the sink; 20/4 keeps Mt
* saturated at 250 uA with T at X0 of slow_cold
xmt1  T      G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmo1  OUT    G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmo2  OUT    G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmt2  T      G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmt3  T      G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmo3  OUT    G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmo4  OUT    G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u
xmt4  T      G      VSS    VSS    sg13_hv_nmos  w=20u  l=4u

.ends tracker
