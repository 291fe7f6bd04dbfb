* The held switch of a bootstrap cell in the form Magic extracts it, written for the calibration tests
.subckt bootstrap IN TOP TRACK VDD VSS
X0 IN__label0xt0 VSS__label4xt0 TOP__label1xt0 VSS__label4xt0 sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=1.025u l=0.13u pre_layout=0
R0 TOP__label1xt0 TOP 3.5
R1 IN__label0xt0 IN 2.5
R2 VSS__label4xt0 VSS 1.5
C0 TOP VSS 0.6f
C1 TOP__label1xt0 IN 0.12f
.ends bootstrap
