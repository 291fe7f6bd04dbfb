* Both CDAC sides in the form Magic extracts them, a unit and a driver path for each plate, written for
* the settle bench tests
.subckt cdac_p T IN TRACK RESET B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X0 T__a_1t9 BP9__a_2t9 cap_cmim w=6.93u l=6.93u
X1 BP9__a_2t9 B9_N VSS__label1xt9 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1u l=0.13u pre_layout=0
X2 VDD__label0xt9 B9_N BP9 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=2u l=0.13u pre_layout=0
X3 T__a_1t8 BP8__a_2t8 cap_cmim w=6.93u l=6.93u
X4 BP8__a_2t8 B8_N VSS__label1xt8 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.5u l=0.13u pre_layout=0
X5 VDD__label0xt8 B8_N BP8 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1u l=0.13u pre_layout=0
X6 T__a_1t7 BP7__a_2t7 cap_cmim w=6.93u l=6.93u
X7 BP7__a_2t7 B7_N VSS__label1xt7 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X8 VDD__label0xt7 B7_N BP7 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u pre_layout=0
X9 T__a_1t6 BP6__a_2t6 cap_cmim w=6.93u l=6.93u
X10 BP6__a_2t6 B6_N VSS__label1xt6 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X11 VDD__label0xt6 B6_N BP6 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X12 T__a_1t5 BP5__a_2t5 cap_cmim w=6.93u l=6.93u
X13 BP5__a_2t5 B5_N VSS__label1xt5 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X14 VDD__label0xt5 B5_N BP5 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X15 X__a_3t3 BP3__a_2t3 cap_cmim w=6.93u l=6.93u
X16 BP3__a_2t3 B3_N VSS__label1xt3 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X17 VDD__label0xt3 B3_N BP3 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X18 X__a_3t2 BP2__a_2t2 cap_cmim w=6.93u l=6.93u
X19 BP2__a_2t2 B2_N VSS__label1xt2 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X20 VDD__label0xt2 B2_N BP2 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X21 X__a_3t1 BP1__a_2t1 cap_cmim w=6.93u l=6.93u
X22 BP1__a_2t1 B1_N VSS__label1xt1 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X23 VDD__label0xt1 B1_N BP1 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X24 X__a_3t0 BP0__a_2t0 cap_cmim w=6.93u l=6.93u
X25 BP0__a_2t0 B0_N VSS__label1xt0 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X26 VDD__label0xt0 B0_N BP0 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X27 T__a_1t29 BR9 cap_cmim w=6.93u l=6.93u
X28 range9_pm TRACK VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X29 BR9 B9_N range9_pm VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X30 BR9 B9_N range9_nm VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X31 range9_nm TRACK_N VSS__label1xt1 VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X32 BR9 TRACK IN VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X33 BR9 TRACK_N IN VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X34 T__a_1t24 BR4 cap_cmim w=6.93u l=6.93u
X35 range4_pm TRACK VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X36 BR4 B4_N range4_pm VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X37 BR4 B4_N range4_nm VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X38 range4_nm TRACK_N VSS__label1xt1 VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X39 BR4 TRACK IN VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X40 BR4 TRACK_N IN VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X41 T__a_1t30 X__a_3t30 cap_cmim w=6.93u l=6.93u
X42 X__a_3t31 VDD__label9xt0 cap_cmim w=6.93u l=6.93u
R0 T__a_1t9 T 0.8
R1 X__a_3t3 X 1.1
C0 T VSS 21.5f
C1 T__a_1t5 VDD 2.5f
C2 T BP9__a_2t9 0.75f
C3 X VSS 9.25f
C4 X__a_3t1 BP3 0.5f
C5 X T__a_1t30 0.6f
C6 RESET_N VSS 0.9f
R10 BP0__a_2t0 BP0 40
R11 BP1__a_2t1 BP1 45
R12 BP2__a_2t2 BP2 50
R13 BP3__a_2t3 BP3 55
R14 BP5__a_2t5 BP5 25
R15 BP6__a_2t6 BP6 30
R16 BP7__a_2t7 BP7 35
R17 BP8__a_2t8 BP8 40
R18 BP9__a_2t9 BP9 45
R19 T__a_1t24 T 50
R20 T__a_1t29 T 55
R21 T__a_1t30 T 25
R22 T__a_1t5 T 30
R23 T__a_1t6 T 35
R24 T__a_1t7 T 40
R25 T__a_1t8 T 45
R26 VDD__label0xt0 VDD 50
R27 VDD__label0xt1 VDD 55
R28 VDD__label0xt2 VDD 25
R29 VDD__label0xt3 VDD 30
R30 VDD__label0xt5 VDD 35
R31 VDD__label0xt6 VDD 40
R32 VDD__label0xt7 VDD 45
R33 VDD__label0xt8 VDD 50
R34 VDD__label0xt9 VDD 55
R35 VDD__label9xt0 VDD 25
R36 VSS__label1xt0 VSS 30
R37 VSS__label1xt1 VSS 35
R38 VSS__label1xt2 VSS 40
R39 VSS__label1xt3 VSS 45
R40 VSS__label1xt5 VSS 50
R41 VSS__label1xt6 VSS 55
R42 VSS__label1xt7 VSS 25
R43 VSS__label1xt8 VSS 30
R44 VSS__label1xt9 VSS 35
R45 X__a_3t0 X 40
R46 X__a_3t1 X 45
R47 X__a_3t2 X 50
R48 X__a_3t30 X 55
R49 X__a_3t31 X 25
.ends cdac_p
.subckt cdac_n T IN TRACK RESET B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X0 T__a_1t9 BP9__a_2t9 cap_cmim w=6.93u l=6.93u
X1 BP9__a_2t9 B9_N VSS__label1xt9 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1u l=0.13u pre_layout=0
X2 VDD__label0xt9 B9_N BP9 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=2u l=0.13u pre_layout=0
X3 T__a_1t8 BP8__a_2t8 cap_cmim w=6.93u l=6.93u
X4 BP8__a_2t8 B8_N VSS__label1xt8 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.5u l=0.13u pre_layout=0
X5 VDD__label0xt8 B8_N BP8 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1u l=0.13u pre_layout=0
X6 T__a_1t7 BP7__a_2t7 cap_cmim w=6.93u l=6.93u
X7 BP7__a_2t7 B7_N VSS__label1xt7 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X8 VDD__label0xt7 B7_N BP7 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.6u l=0.13u pre_layout=0
X9 T__a_1t6 BP6__a_2t6 cap_cmim w=6.93u l=6.93u
X10 BP6__a_2t6 B6_N VSS__label1xt6 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X11 VDD__label0xt6 B6_N BP6 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X12 T__a_1t5 BP5__a_2t5 cap_cmim w=6.93u l=6.93u
X13 BP5__a_2t5 B5_N VSS__label1xt5 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X14 VDD__label0xt5 B5_N BP5 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X15 X__a_3t3 BP3__a_2t3 cap_cmim w=6.93u l=6.93u
X16 BP3__a_2t3 B3_N VSS__label1xt3 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X17 VDD__label0xt3 B3_N BP3 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X18 X__a_3t2 BP2__a_2t2 cap_cmim w=6.93u l=6.93u
X19 BP2__a_2t2 B2_N VSS__label1xt2 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X20 VDD__label0xt2 B2_N BP2 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X21 X__a_3t1 BP1__a_2t1 cap_cmim w=6.93u l=6.93u
X22 BP1__a_2t1 B1_N VSS__label1xt1 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X23 VDD__label0xt1 B1_N BP1 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X24 X__a_3t0 BP0__a_2t0 cap_cmim w=6.93u l=6.93u
X25 BP0__a_2t0 B0_N VSS__label1xt0 VSS__label1xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X26 VDD__label0xt0 B0_N BP0 VDD__label0xt0 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X27 T__a_1t29 BR9 cap_cmim w=6.93u l=6.93u
X28 range9_pm TRACK VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X29 BR9 B9_N range9_pm VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X30 BR9 B9_N range9_nm VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X31 range9_nm TRACK_N VSS__label1xt1 VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X32 BR9 TRACK IN VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X33 BR9 TRACK_N IN VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X34 T__a_1t24 BR4 cap_cmim w=6.93u l=6.93u
X35 range4_pm TRACK VDD__label0xt1 VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X36 BR4 B4_N range4_pm VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X37 BR4 B4_N range4_nm VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X38 range4_nm TRACK_N VSS__label1xt1 VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.15u l=0.13u pre_layout=0
X39 BR4 TRACK IN VSS__label1xt1 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X40 BR4 TRACK_N IN VDD__label0xt1 sg13_lv_pmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.3u l=0.13u pre_layout=0
X41 T__a_1t30 X__a_3t30 cap_cmim w=6.93u l=6.93u
X42 X__a_3t31 VSS__label9xt0 cap_cmim w=6.93u l=6.93u
R0 T__a_1t9 T 0.8
R1 X__a_3t3 X 1.1
C0 T VSS 21.5f
C1 T__a_1t5 VDD 2.5f
C2 T BP9__a_2t9 0.75f
C3 X VSS 8.5f
C4 X__a_3t1 BP3 0.5f
C5 X T__a_1t30 0.45f
C6 RESET_N VSS 0.9f
R10 BP0__a_2t0 BP0 40
R11 BP1__a_2t1 BP1 45
R12 BP2__a_2t2 BP2 50
R13 BP3__a_2t3 BP3 55
R14 BP5__a_2t5 BP5 25
R15 BP6__a_2t6 BP6 30
R16 BP7__a_2t7 BP7 35
R17 BP8__a_2t8 BP8 40
R18 BP9__a_2t9 BP9 45
R19 T__a_1t24 T 50
R20 T__a_1t29 T 55
R21 T__a_1t30 T 25
R22 T__a_1t5 T 30
R23 T__a_1t6 T 35
R24 T__a_1t7 T 40
R25 T__a_1t8 T 45
R26 VDD__label0xt0 VDD 50
R27 VDD__label0xt1 VDD 55
R28 VDD__label0xt2 VDD 25
R29 VDD__label0xt3 VDD 30
R30 VDD__label0xt5 VDD 35
R31 VDD__label0xt6 VDD 40
R32 VDD__label0xt7 VDD 45
R33 VDD__label0xt8 VDD 50
R34 VDD__label0xt9 VDD 55
R35 VSS__label1xt0 VSS 25
R36 VSS__label1xt1 VSS 30
R37 VSS__label1xt2 VSS 35
R38 VSS__label1xt3 VSS 40
R39 VSS__label1xt5 VSS 45
R40 VSS__label1xt6 VSS 50
R41 VSS__label1xt7 VSS 55
R42 VSS__label1xt8 VSS 25
R43 VSS__label1xt9 VSS 30
R44 VSS__label9xt0 VSS 35
R45 X__a_3t0 X 40
R46 X__a_3t1 X 45
R47 X__a_3t2 X 50
R48 X__a_3t30 X 55
R49 X__a_3t31 X 25
.ends cdac_n
