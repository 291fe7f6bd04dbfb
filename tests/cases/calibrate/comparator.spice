* The inputs of a comparator in the form Magic extracts them, wiring only, written for the calibration tests
.subckt comparator INP INN CLK OUTP OUTN VALID VDD VSS
R0 INP INP__a_1t0 12.5
R1 INN INN__a_2t0 12.5
C0 INP__a_1t0 VSS 30f
C1 INN__a_2t0 VSS 28f
C2 INP__a_1t0 INN__a_2t0 1.5f
C3 INP VDD 0.5f
C4 CLK VSS 2f
.ends comparator
