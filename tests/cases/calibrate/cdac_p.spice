* A few units of one CDAC side in the form Magic extracts them, written for the calibration tests
.subckt cdac_p T IN TRACK RESET B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X0 T__a_1t0 BP9__a_2t0 cap_cmim w=7.16u l=7.16u
X1 T__a_1t1 BR9 cap_cmim w=7.16u l=7.16u
X2 X__a_3t0 BP3 cap_cmim w=7.16u l=7.16u
X3 X__a_3t1 VDD__label0xt0 cap_cmim w=7.16u l=7.16u
X4 T__a_1t2
+ X__a_3t2 cap_cmim w=7.5u l=7.5u
X5 X__a_3t3 RESET_N VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1u l=0.13u pre_layout=0
R0 T__a_1t0 T 0.8
R1 X__a_3t0 X 1.1
C0 T VSS 12.5f
C1 T__a_1t1 VDD 1.5f
C2 T BP9__a_2t0 0.75f
C3 T BR9 250a
C4 X VSS 3.25f
C5 X__a_3t1 BP3 0.5f
C6 X T__a_1t2 0.4f
C7 T__a_1t0 X__a_3t3 2e-16
C8 X__a_3t0 X 0.1f
C9 RESET_N VSS 0.9f
.ends cdac_p
