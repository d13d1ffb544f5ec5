* matched_netlist.spice  both channels' matched nets, with known wiring
.subckt core VDD VSS RF_REF RF_FB G_REF G_FB X_REF X_FB ENV_REF ENV_FB
X0 VDD xref_xfollower_gate X_REF VSS sg13_hv_nmos w=50u l=0.5u
X1 VDD xfb_xfollower_gate X_FB VSS sg13_hv_nmos w=50u l=0.5u
X2 VDD G_REF xref_y VSS sg13_hv_nmos w=50u l=0.5u
X3 VDD G_FB xfb_y VSS sg13_hv_nmos w=50u l=0.5u
C0 xref_xfollower_gate VSS 60f
C1 xfb_xfollower_gate VSS 0.06p
C2 xref_xfollower_gate xfb_xfollower_gate 0.5f
C3 X_REF VSS 100f
C4 X_FB VSS 98f
C5 xref_y X_REF 5f
C6 xfb_y X_FB 5f
C7 xref_xf VSS 40f
C8 xfb_xf VSS
+ 40f
C9 xref_y VSS 80f
C10 VSS xfb_y 8e-14
C11 G_REF VSS 50f
C12 G_FB VSS 51f
C13 ENV_REF VSS 30f
C14 ENV_FB VDD 31.5f
.ends
