* ---------------------------------------------------------------------------
* diffamp.sp  rppd difference amplifier forming ERR
* ---------------------------------------------------------------------------

.subckt diffamp VDD VSS INP INN REF OUT FB VBN ENI

* ---- feedback network
* Each 25 kohm arm is four 6.25 kohm units in series so that ratio errors average.
xr1a  INN    r1b    VSS  rppd      w=4u  l=96u  b=0   $ w=4u: ratio matching
xr1b  r1b    r1c    VSS  rppd      w=4u  l=96u  b=0
xr1c  r1c    r1d    VSS  rppd      w=4u  l=96u  b=0
xr1d  r1d    inm    VSS  rppd      w=4u  l=96u  b=0

xr2a  inm    r2b    VSS  rppd      w=4u  l=96u  b=0
xr2b  r2b    r2c    VSS  rppd      w=4u  l=96u  b=0
xr2c  r2c    r2d    VSS  rppd      w=4u  l=96u  b=0
xr2d  r2d    FB     VSS  rppd      w=4u  l=96u  b=0
xcf2  inm    FB          cap_cmim  w=18u l=18u         $ 0.49 pF: R2 C_F = 12 ns

xr3a  INP    r3b    VSS  rppd      w=4u  l=96u  b=0
xr3b  r3b    r3c    VSS  rppd      w=4u  l=96u  b=0
xr3c  r3c    r3d    VSS  rppd      w=4u  l=96u  b=0
xr3d  r3d    inp_i  VSS  rppd      w=4u  l=96u  b=0

xr4a  inp_i  r4b    VSS  rppd      w=4u  l=96u  b=0
xr4b  r4b    r4c    VSS  rppd      w=4u  l=96u  b=0
xr4c  r4c    r4d    VSS  rppd      w=4u  l=96u  b=0
xr4d  r4d    REF    VSS  rppd      w=4u  l=96u  b=0
xcf4  inp_i  REF         cap_cmim  w=18u l=18u         $ matches C_F on R2

* ---- input pair
* inm drives the diode side, so inp_i is the non-inverting input.
xm1a  d1     inm    tail  VSS  sg13_hv_nmos  w=50u  l=2u   $ 4 x 100 um2: offset
xm1b  d1     inm    tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm1c  d1     inm    tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm1d  d1     inm    tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm2a  n1     inp_i  tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm2b  n1     inp_i  tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm2c  n1     inp_i  tail  VSS  sg13_hv_nmos  w=50u  l=2u
xm2d  n1     inp_i  tail  VSS  sg13_hv_nmos  w=50u  l=2u

* ---- tail, 100 uA
xmt1  tail   VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u   $ 4 reference units each
xmt2  tail   VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xmt3  tail   VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xmt4  tail   VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xmt5  tail   VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u

* ---- mirror load
xm3   d1     d1     VDD   VDD  sg13_hv_pmos  w=40u  l=2u   $ L=2u: offset, W/L 20 as one output unit
xm4   n1     d1     VDD   VDD  sg13_hv_pmos  w=40u  l=2u

* ---- output stage, 160 uA sink
* The output device is four units of the mirror's W/L, so its Vsg near 200 uA
* matches the mirror's and the systematic offset stays under 1 mV.
xm5a  OUT    n1     VDD   VDD  sg13_hv_pmos  w=20u  l=1u   $ L=1u: gm and low gate load for p2
xm5b  OUT    n1     VDD   VDD  sg13_hv_pmos  w=20u  l=1u
xm5c  OUT    n1     VDD   VDD  sg13_hv_pmos  w=20u  l=1u
xm5d  OUT    n1     VDD   VDD  sg13_hv_pmos  w=20u  l=1u
xm6a  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u   $ 4 reference units each
xm6b  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6c  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6d  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6e  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6f  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6g  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u
xm6h  OUT    VBN    VSS   VSS  sg13_hv_nmos  w=40u  l=4u

* ---- Miller compensation
xrz   n1     cz     VSS   rppd     w=2u   l=48u  b=0      $ 6.2 kohm: LHP zero under p2
xcca  cz     OUT          cap_cmim w=22u  l=22u           $ 2 x 0.73 pF
xccb  cz     OUT          cap_cmim w=22u  l=22u

* ---- power down
* With ENI low the gate of the output device is pulled to VDD, so ERR is left undriven.
xmsw  n1     ENI    VDD   VDD  sg13_hv_pmos  w=2u   l=0.5u  $ small: only holds n1

* ---- wire loads (estimated, removed when extracted)
cw_inp   INP    VSS  15f
cw_inn   INN    VSS  15f
cw_ref   REF    VSS  15f
cw_out   OUT    VSS  20f
cw_fb    FB     VSS  15f
cw_vbn   VBN    VSS  20f
cw_eni   ENI    VSS  10f
cw_inm   inm    VSS  10f
cw_inpi  inp_i  VSS  10f
cw_tail  tail   VSS  8f
cw_d1    d1     VSS  6f
cw_n1    n1     VSS  10f
cw_cz    cz     VSS  4f

.ends diffamp
