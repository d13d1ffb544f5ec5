* ---------------------------------------------------------------------------
* bias.sp  beta-multiplier reference and bias lines
* ---------------------------------------------------------------------------

.subckt bias VDD VSS EN ENI VBN VBNC VBP VBPC VB VBND VBS

* ---- enable buffer
xinv1n  ENB  EN   VSS VSS  sg13_hv_nmos w=1u   l=1u     ; ratio 1:4 puts the trip near VDD/2
xinv1p  ENB  EN   VDD VDD  sg13_hv_pmos w=4u   l=1u
xinv2n  ENI  ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u   ; drives every ENI switch gate
xinv2p  ENI  ENB  VDD VDD  sg13_hv_pmos w=8u   l=0.5u

* ---- reference core, diode side
xpa1    PA   VP   VDD VDD  sg13_hv_pmos w=20u  l=2u     ; W=20u L=2u: low Vsg for 3.0 V headroom
xpa2    PA   VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xpac    VNC  VPC  PA  VDD  sg13_hv_pmos w=40u  l=1u     ; output cascode, fixes Vsd of the mirror
xnac    VNC  VNC  VGN VSS  sg13_hv_nmos w=20u  l=1u     ; stacked diode sets the K cascode gate
xna1    VGN  VGN  VSS VSS  sg13_hv_nmos w=50u  l=1u     ; W/L=50 a unit, near weak inversion at 5 uA
xna2    VGN  VGN  VSS VSS  sg13_hv_nmos w=50u  l=1u

* ---- reference core, K side
xpb1    VP   VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xpb2    VP   VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xpbc    VPC  VPC  VP  VDD  sg13_hv_pmos w=40u  l=1u     ; stacked diode sets the output cascode gate
xnbc    VPC  VNC  KD  VSS  sg13_hv_nmos w=20u  l=1u     ; K-device cascode
xnb1    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u     ; K = 4: eight units against two
xnb2    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb3    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb4    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb5    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb6    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb7    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xnb8    KD   VGN  KRES VSS sg13_hv_nmos w=50u  l=1u
xrref   KRES VSS  VSS      rppd w=2u l=32.7u            ; 4.28 kohm nominal, I_REF = V(KRES)/4.28k

* ---- start-up
* RUN is charged by a copy of the K branch and discharged by ENB or by a weak
* always-on pull-down that the running core overpowers. If the core dies with
* the supply held, RUN falls and the injector turns on again.
* The 0.2 pF on RUN is needed because junction coupling otherwise lifts RUN
* with a fast VDD ramp and starves the injector before the core conducts.
xsus    RUN  VP   VDD VDD  sg13_hv_pmos w=2u   l=2u     ; small copy senses the K branch, 0.36 uA at slow_cold
xsue    INJ  ENB  VDD VDD  sg13_hv_pmos w=2u   l=1u
xsui    VNC  RUN  INJ VDD  sg13_hv_pmos w=2u   l=2u     ; injector into the diode stack
xsur    RUN  ENB  VSS VSS  sg13_hv_nmos w=1u   l=1u     ; re-arms while disabled
xsup1   PD1  VSS  RUN VDD  sg13_hv_pmos w=0.5u l=60u    ; 240 um of PMOS in series sinks 0.17 to 0.20 uA,
xsup2   PD2  VSS  PD1 VDD  sg13_hv_pmos w=0.5u l=60u    ; under half the sense copy, so RUN falls
xsup3   PD3  VSS  PD2 VDD  sg13_hv_pmos w=0.5u l=60u    ; once I_REF drops below about 4 uA
xsup4   VSS  VSS  PD3 VDD  sg13_hv_pmos w=0.5u l=60u
xsuc    RUN  VSS           cap_cmim w=12u l=12u         ; 0.2 pF against ramp coupling

* ---- VBN line
xc1a    C1A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u     ; copies of the core PMOS unit
xc1b    C1A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xc1c    VBN  VPC  C1A VDD  sg13_hv_pmos w=40u  l=1u
xbnc1   VBN  VBNC BN1 VSS  sg13_hv_nmos w=10u  l=1u     ; cascode unit
xbnc2   VBN  VBNC BN1 VSS  sg13_hv_nmos w=10u  l=1u
xbn1    BN1  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u     ; L=4u: sink unit, 5 uA each
xbn2    BN1  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u

* ---- VBND line, the difference amplifier's own
* ERR swings the drains of the amplifier's output sink. On a shared VBN its
* gate-drain capacitance would carry ERR through VBP and VB to both follower
* gates, a positive loop round the RF_REF channel.
xd1a    D1A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xd1b    D1A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xd1c    VBND VPC  D1A VDD  sg13_hv_pmos w=40u  l=1u
xbdc1   VBND VBNC BD1 VSS  sg13_hv_nmos w=10u  l=1u
xbdc2   VBND VBNC BD1 VSS  sg13_hv_nmos w=10u  l=1u
xbd1    BD1  VBND VSS VSS  sg13_hv_nmos w=10u  l=4u
xbd2    BD1  VBND VSS VSS  sg13_hv_nmos w=10u  l=4u

* ---- VBNC line
xc2a    C2A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xc2b    C2A  VP   VDD VDD  sg13_hv_pmos w=20u  l=2u
xc2c    VBNC VPC  C2A VDD  sg13_hv_pmos w=40u  l=1u
xbncd   VBNC VBNC VSS VSS  sg13_hv_nmos w=3u   l=4u     ; weak diode sets the sink Vds 0.1 V over Vdsat at slow_cold

* ---- VBP line
xs1a    S1A  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u
xs1b    S1A  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u
xs1c    VBP  VBNC S1A VSS  sg13_hv_nmos w=10u  l=1u
xs1d    VBP  VBNC S1A VSS  sg13_hv_nmos w=10u  l=1u
xbpc1   VBP  VBPC BP1 VDD  sg13_hv_pmos w=10u  l=1u     ; cascode unit
xbpc2   VBP  VBPC BP1 VDD  sg13_hv_pmos w=10u  l=1u
xbp1    BP1  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u     ; L=4u: source unit, 5 uA each
xbp2    BP1  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u

* ---- VBPC line
xs2a    S2A  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u
xs2b    S2A  VBN  VSS VSS  sg13_hv_nmos w=10u  l=4u
xs2c    VBPC VBNC S2A VSS  sg13_hv_nmos w=10u  l=1u
xs2d    VBPC VBNC S2A VSS  sg13_hv_nmos w=10u  l=1u
xbpcd   VBPC VBPC VDD VDD  sg13_hv_pmos w=5u   l=4u     ; weak diode sets the source Vsd 0.1 V over Vdsat at slow_cold

* ---- VB generator
xvs1    VS1  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u     ; five source units give 25 uA
xvs2    VS2  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u
xvs3    VS3  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u
xvs4    VS4  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u
xvs5    VS5  VBP  VDD VDD  sg13_hv_pmos w=10u  l=4u
xvc1    VB   VBPC VS1 VDD  sg13_hv_pmos w=10u  l=1u
xvc2    VB   VBPC VS2 VDD  sg13_hv_pmos w=10u  l=1u
xvc3    VB   VBPC VS3 VDD  sg13_hv_pmos w=10u  l=1u
xvc4    VB   VBPC VS4 VDD  sg13_hv_pmos w=10u  l=1u
xvc5    VB   VBPC VS5 VDD  sg13_hv_pmos w=10u  l=1u
xvm1    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2    ; copy of M1, group for group
xvm2    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm3    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm4    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm5    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm6    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm7    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xvm8    VB   VB   VR0 VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xrv1    VR0  VR1  VSS      rppd w=2u l=30u              ; seven units, 28 kohm
xrv2    VR1  VR2  VSS      rppd w=2u l=30u
xrv3    VR2  VR3  VSS      rppd w=2u l=30u
xrv4    VR3  VR4  VSS      rppd w=2u l=30u
xrv5    VR4  VR5  VSS      rppd w=2u l=30u
xrv6    VR5  VR6  VSS      rppd w=2u l=30u
xrv7    VR6  VSS  VSS      rppd w=2u l=30u
xcv1    VB   VSS           cap_cmim w=41u l=41u         ; four 2.5 pF units, 10 pF
xcv2    VB   VSS           cap_cmim w=41u l=41u
xcv3    VB   VSS           cap_cmim w=41u l=41u
xcv4    VB   VSS           cap_cmim w=41u l=41u

* ---- X0 generator
* VR0 is no copy of X: the diode-connected units above see 0.7 V where M1
* sees 2.6 V, and the HV threshold falls with drain voltage at L = 0.5u.
* Two M1 groups with their drains at VDD follow VB as M1 does, and a
* cascoded tail at M1's density (3.125 uA a group) sinks their source.
xxm1    VDD  VB   VBS VSS  sg13_hv_nmos w=100u l=0.5u ng=2    ; two of M1's eight groups
xxm2    VDD  VB   VBS VSS  sg13_hv_nmos w=100u l=0.5u ng=2
xxc     VBS  VBNC XT  VSS  sg13_hv_nmos w=12.5u l=1u    ; 1.25 tail units, 6.25 uA
xxt     XT   VBN  VSS VSS  sg13_hv_nmos w=12.5u l=4u
xcbs    VBS  VSS           cap_cmim w=26u l=26u         ; 1 pF holds X0 against the tracker pairs' kickback

* ---- line decoupling
xcbn    VBN  VSS           cap_cmim w=26u l=26u         ; 1 pF
xcbd    VBND VSS           cap_cmim w=26u l=26u
xcbp    VBP  VDD           cap_cmim w=26u l=26u         ; 1 pF, referred to VDD

* ---- power-down switches
xoffp   VP   ENI  VDD VDD  sg13_hv_pmos w=2u   l=0.5u
xoffpc  VPC  ENI  VDD VDD  sg13_hv_pmos w=2u   l=0.5u
xoffgn  VGN  ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u
xoffnc  VNC  ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u
xoffbn  VBN  ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u
xoffbnc VBNC ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u
xoffbd  VBND ENB  VSS VSS  sg13_hv_nmos w=2u   l=0.5u
xoffbp  VBP  ENI  VDD VDD  sg13_hv_pmos w=2u   l=0.5u
xoffbpc VBPC ENI  VDD VDD  sg13_hv_pmos w=2u   l=0.5u
xoffvb  VB   ENB  VSS VSS  sg13_hv_nmos w=4u   l=0.5u   ; discharges 34 pF on VB and the channels

* ---- wire loads (estimated, removed when extracted)
cw_vdd   VDD  VSS  10f
cw_en    EN   VSS  10f
cw_eni   ENI  VSS  20f
cw_enb   ENB  VSS  10f
cw_vbn   VBN  VSS  15f
cw_vbnd  VBND VSS  15f
cw_vbnc  VBNC VSS  15f
cw_vbp   VBP  VSS  15f
cw_vbpc  VBPC VSS  15f
cw_vb    VB   VSS  20f
cw_vbs   VBS  VSS  5f
cw_vr0   VR0  VSS  5f
cw_xt    XT   VSS  2f
cw_vp    VP   VSS  8f
cw_vpc   VPC  VSS  5f
cw_vnc   VNC  VSS  5f
cw_vgn   VGN  VSS  8f
cw_kd    KD   VSS  5f
cw_d1a   D1A  VSS  3f
cw_bd1   BD1  VSS  3f
cw_kres  KRES VSS  3f
cw_run   RUN  VSS  3f
cw_pd1   PD1  VSS  2f
cw_pd2   PD2  VSS  2f
cw_pd3   PD3  VSS  2f

.ends bias
