* Ideal mirrors for the mirror testbench
* Each output copies the current of the reference source VREF at its count ratio, raised by e_OUT percent,
* falls linearly to zero below a knee of k_OUT volts, and adds a resistance r_OUT in parallel. Between
* dip_lo_OUT and dip_hi_OUT the output loses dip_OUT percent. The pmos output works on its drop from S.
.param e_a_small=0 e_b_small=0 e_a_medium=0 e_a_large=0 e_b_large=0
.param r_a_small=1e15 r_b_small=1e15 r_a_medium=1e15 r_a_large=1e15 r_b_large=1e15
.param k_a_small=0.3 k_b_small=0.3 k_a_medium=0.4 k_a_large=0.5 k_b_large=0.5
.param dip_a_small=0 dip_b_small=0 dip_a_medium=0 dip_a_large=0 dip_b_large=0
.param dip_lo_a_small=0 dip_lo_b_small=0 dip_lo_a_medium=0 dip_lo_a_large=0 dip_lo_b_large=0
.param dip_hi_a_small=0 dip_hi_b_small=0 dip_hi_a_medium=0 dip_hi_a_large=0 dip_hi_b_large=0

.subckt cascode_mirror_small REF MR DA MA DB MB CG S VSS
VREF REF S 0.8
BA DA S I = 0.5*i(VREF)*(1 + e_a_small/100)*min(1, max(v(DA, S), 0)/k_a_small)
+ *(v(DA, S) > dip_lo_a_small && v(DA, S) < dip_hi_a_small ? 1 - dip_a_small/100 : 1) + v(DA, S)/r_a_small
BB DB S I = 0.5*i(VREF)*(1 + e_b_small/100)*min(1, max(v(DB, S), 0)/k_b_small)
+ *(v(DB, S) > dip_lo_b_small && v(DB, S) < dip_hi_b_small ? 1 - dip_b_small/100 : 1) + v(DB, S)/r_b_small
RMR MR S 1e9
RMA MA S 1e9
RMB MB S 1e9
RVSS VSS S 1e9
.ends

.subckt cascode_mirror_medium REF MR DA MA CG S NW
VREF S REF 1.0
BA S DA I = i(VREF)*(1 + e_a_medium/100)*min(1, max(v(S, DA), 0)/k_a_medium)
+ *(v(S, DA) > dip_lo_a_medium && v(S, DA) < dip_hi_a_medium ? 1 - dip_a_medium/100 : 1) + v(S, DA)/r_a_medium
RMR MR S 1e9
RMA MA S 1e9
RNW NW S 1e9
.ends

.subckt cascode_mirror_large REF MR DA MA DB MB CG S VSS
VREF REF S 0.9
BA DA S I = 10*i(VREF)*(1 + e_a_large/100)*min(1, max(v(DA, S), 0)/k_a_large)
+ *(v(DA, S) > dip_lo_a_large && v(DA, S) < dip_hi_a_large ? 1 - dip_a_large/100 : 1) + v(DA, S)/r_a_large
BB DB S I = 10*i(VREF)*(1 + e_b_large/100)*min(1, max(v(DB, S), 0)/k_b_large)
+ *(v(DB, S) > dip_lo_b_large && v(DB, S) < dip_hi_b_large ? 1 - dip_b_large/100 : 1) + v(DB, S)/r_b_large
RMR MR S 1e9
RMA MA S 1e9
RMB MB S 1e9
RVSS VSS S 1e9
.ends
