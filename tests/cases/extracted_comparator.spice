* Devices of the comparator in the form Magic extracts them, written for the noise bench tests
.subckt comparator INP INN CLK OUTP OUTN VALID VDD VSS
X0 stage1_p__a_1t2 INP__label2xt0 tail1__a_6t1 VSS__label0xt1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X1 tail1__a_6t2 INP__label2xt1 stage1_p__a_1t3 VSS__label0xt2 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X2 stage1_n__a_2t1 INN__label3xt0 tail1 VSS__label0xt3 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.2u pre_layout=0
X3 tail1__a_6t4 INN__label3xt1
+ stage1_n__a_2t2 VSS__label0xt4 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X4 stack_p stage1_p tail2__a_7t1 VDD__label1xt0 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 tail2__a_7t2 stage1_n__a_2t3 stack_n VDD__label1xt1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 latch_p__a_3t1 latch_n stack_p__a_8t0 VDD__label1xt2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 stack_n__a_9t0 latch_p__a_3t2 latch_n__a_4t1 VDD__label1xt3 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X8 latch_p__a_3t3 latch_n__a_4t2 VSS__label0xt5 VSS__label0xt6 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 VSS__label0xt7 latch_p__a_3t4 latch_n__a_4t3 VSS__label0xt8 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X10 latch_p__a_3t5 stage1_p__a_1t5 VSS__label0xt9 VSS__label0xt10 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X11 VSS__label0xt11 stage1_n__a_2t5 latch_n__a_4t4 VSS__label0xt12 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X12 tail2 clk_bar VDD__label1xt4 VDD__label1xt5 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X13 VDD__label1xt6 clk_bar__a_5t1 tail2__a_7t3 VDD__label1xt7 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 latch_p_bar__a_10t1 latch_p VDD__label1xt8 VDD__label1xt9 sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X15 VSS__label0xt13 CLK__label4xt1 tail1__a_6t5 VSS__label0xt14 sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X16 VSS__label0xt15 VSS__label0xt16 VSS__label0xt15 VSS__label0xt17 sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u pre_layout=0
R0 stage1_p__a_1t2 stage1_p 12.5
C0 stage1_p VSS 1.2f
.ends comparator
