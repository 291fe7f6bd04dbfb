* A CDAC side with an unreadable capacitor value, written for the CDAC sizing tests
.subckt cdac_p T IN TRACK RESET B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X0 T BP9 cap_cmim w=7.16u l=7.16u
X1 X BP3 cap_cmim w=7.16u l=7.16u
C0 T VSS 12.5f
C1 X VSS 3.25e-15e
.ends cdac_p
