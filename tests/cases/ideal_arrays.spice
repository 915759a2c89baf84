* Ideal-element arrays for the MIM testbench
* Each capacitor is an ideal C between its plates, with an ideal C from each plate to VSS.

.param c_ca=2p top_ca=5f bot_ca=30f c_cb=2p top_cb=5f bot_cb=30f
.param c_c1=6.6p top_c1=15f bot_c1=100f c_c2=1p top_c2=3f bot_c2=15f
.param c_c1p=6.6p top_c1p=15f bot_c1p=100f c_c2p=1p top_c2p=3f bot_c2p=15f
.param c_c1n=6.6p top_c1n=15f bot_c1n=100f c_c2n=1p top_c2n=3f bot_c2n=15f

.subckt mim_array_small CA_T CA_B CB_T CB_B VSS
CA CA_T CA_B {c_ca}
CA_TOP CA_T VSS {top_ca}
CA_BOT CA_B VSS {bot_ca}
CB CB_T CB_B {c_cb}
CB_TOP CB_T VSS {top_cb}
CB_BOT CB_B VSS {bot_cb}
.ends

.subckt mim_array_medium C1_T C1_B C2_T C2_B VSS
C1 C1_T C1_B {c_c1}
C1_TOP C1_T VSS {top_c1}
C1_BOT C1_B VSS {bot_c1}
C2 C2_T C2_B {c_c2}
C2_TOP C2_T VSS {top_c2}
C2_BOT C2_B VSS {bot_c2}
.ends

.subckt mim_array_large C1P_T C1P_B C2P_T C2P_B C1N_T C1N_B C2N_T C2N_B VSS
C1P C1P_T C1P_B {c_c1p}
C1P_TOP C1P_T VSS {top_c1p}
C1P_BOT C1P_B VSS {bot_c1p}
C2P C2P_T C2P_B {c_c2p}
C2P_TOP C2P_T VSS {top_c2p}
C2P_BOT C2P_B VSS {bot_c2p}
C1N C1N_T C1N_B {c_c1n}
C1N_TOP C1N_T VSS {top_c1n}
C1N_BOT C1N_B VSS {bot_c1n}
C2N C2N_T C2N_B {c_c2n}
C2N_TOP C2N_T VSS {top_c2n}
C2N_BOT C2N_B VSS {bot_c2n}
.ends
