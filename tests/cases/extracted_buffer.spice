* Buffer wiring case: 30 fF on OUT in two pieces
.subckt buffer IN OUT FB IBIAS VDD VSS
C0 OUT VSS 20e-15
C1 OUT__label1xn1 VDD 10e-15
C2 IN VSS 3e-15
.ends
