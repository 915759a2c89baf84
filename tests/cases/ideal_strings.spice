* Ideal-element strings for the string testbench
* Each string conducts k max(VC - vt - gamma Vcm, 1 mV) per volt across it, and has cg from VC to VSS.

.param vt_ideal=1.0 gamma_ideal=0.6 cg_ideal=50f

.subckt triode_string_small A B VC VSS
B1 A B I = {k_small} * (V(A) - V(B)) * max(V(VC) - {vt_ideal} - {gamma_ideal} * (V(A) + V(B)) / 2, 1m)
C1 VC VSS {cg_ideal}
.ends

.subckt triode_string_medium A B VC VSS
B1 A B I = {k_medium} * (V(A) - V(B)) * max(V(VC) - {vt_ideal} - {gamma_ideal} * (V(A) + V(B)) / 2, 1m)
C1 VC VSS {2 * cg_ideal}
.ends

.subckt triode_string_large A B VC VSS
B1 A B I = {k_large} * (V(A) - V(B)) * max(V(VC) - {vt_ideal} - {gamma_ideal} * (V(A) + V(B)) / 2, 1m)
C1 VC VSS {4 * cg_ideal}
.ends
