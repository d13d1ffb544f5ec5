* ---------------------------------------------------------------------------
* servo.sp  two-stage Miller replica amplifier
* ---------------------------------------------------------------------------
.subckt servo VDD VSS INP INN OUT VBP VBPC

* ---- tail, 50 uA
* ten reference units, cascoded for input common-mode range
xtp   stail  VBP    VDD    VDD    sg13_hv_pmos  w=100u  l=4u
xtpc  tail   VBPC   stail  VDD    sg13_hv_pmos  w=100u  l=1u

* ---- input pair, 4 x 80 um2 a side
* split in four so that the per-instance length error averages, bulk on the tail
xpn1  d1     INN    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpn2  d1     INN    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpn3  d1     INN    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpn4  d1     INN    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpp1  o1     INP    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpp2  o1     INP    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpp3  o1     INP    tail   tail   sg13_hv_pmos  w=40u  l=2u
xpp4  o1     INP    tail   tail   sg13_hv_pmos  w=40u  l=2u

* ---- mirror load
* L=13u: keeps the mirror under a third of the pair offset variance
xmd   d1     d1     VSS    VSS    sg13_hv_nmos  w=26u  l=13u
xmo   o1     d1     VSS    VSS    sg13_hv_nmos  w=26u  l=13u

* ---- second stage, 100 uA
* W=40u L=1u: about 0.9 mS puts the output pole far above crossover
xcs   OUT    o1     VSS    VSS    sg13_hv_nmos  w=40u  l=1u
* twenty reference units
xld   OUT    VBP    VDD    VDD    sg13_hv_pmos  w=200u  l=4u

* ---- compensation
* Rz is well above 1/gm of the second stage on purpose. Its left-half-plane
* zero near crossover returns the phase lost to the slow mirror.
xcc   zc     OUT    cap_cmim  w=30u  l=30u          ; 1.35 pF: crossover near 18 MHz at tt
xrz   o1     zc     VSS    rppd   w=2u  l=60u  b=0  ; 7.8 kohm

.ends servo
