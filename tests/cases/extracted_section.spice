* Section wiring case: RC-extracted pieces with capacitances picked for a hand sum
.subckt section4 INP INN OUTP OUTN VC IBIAS_P IBIAS_N VDD VSS
C0 XP__label1xn1 VSS 10e-15
C1 XP__label1xn2 VSS 5e-15
C2 XP__label1xn1 OUTP 2e-15
C3 XP__label1xn2 XN__label2xn1 4e-15
C4 XN__label2xn1 VSS 12e-15
C5 XN__label2xn1 OUTN 3e-15
C6 YP VSS 20e-15
C7 YP__label3xn1 YN 1e-15
C8 YN VSS 22e-15
C9 OUTP VDD 40e-15
C10 OUTN VDD 41e-15
C11 OUTP OUTN 0.5e-15
C12 XP__label1xn1 XP__label1xn2 7e-15
R0 XP__label1xn1 XP__label1xn2 12.5
.ends
