* gate_netlist.spice  flat netlist in the form Magic writes, with known wiring
.subckt core VDD VSS RF_REF RF_FB
X0 VDD xref_xfollower_gate xref_x VSS sg13_hv_nmos w=20u l=0.5u
X1 VDD xfb_xfollower_gate xfb_x VSS sg13_hv_nmos w=20u l=0.5u
X2 xref_xfollower_gate RF_REF cap_cmim w=36.5u l=36.5u
C0 xref_xfollower_gate VSS 40.5f
C1 xref_xfollower_gate RF_REF 9.5f
C2 VSS xfb_xfollower_gate 0.051p
C3 xfb_xfollower_gate xref_xfollower_gate
+ 2e-15
C4 xref_x VSS 12f
.ends
