* Ideal section 4 for the noise bench: resistors with thermal noise, ideal capacitors, noiseless unity buffers
* Each half: Ra from IN to X and Rb from X to Y, each rs in five equal pieces, C1 = m*c2 from X to OUT, C2 from
* Y to VSS, and a unity buffer from Y to OUT. The pieces and the buffers hold the nets that the search's node
* sets name, so that the search runs unchanged. The buffer's extra nets and the supply and bias loads are held
* by noiseless resistors, so that the strings alone give noise.

.param c2=1p m=6 rs=50k

.subckt noise_string A B VSS
R1 A n1 {rs/5}
R2 n1 n2 {rs/5}
R3 n2 n3 {rs/5}
R4 n3 n4 {rs/5}
R5 n4 B {rs/5}
.ends

.subckt noise_buffer IN OUT VSS
EGAIN OUT VSS IN VSS 1
RBIAS_N bias_n VSS 1meg noisy=0
RBIAS_N_LOW bias_n_low VSS 1meg noisy=0
RCAS_N cas_n VSS 1meg noisy=0
RCAS_N_LOW cas_n_low VSS 1meg noisy=0
RCAS_P cas_p VSS 1meg noisy=0
RFOLD_FB fold_fb VSS 1meg noisy=0
RFOLD_IN fold_in VSS 1meg noisy=0
RHIGH_Z high_z VSS 1meg noisy=0
RLOAD_FB load_fb VSS 1meg noisy=0
RLOAD_IN load_in VSS 1meg noisy=0
RMIRROR mirror VSS 1meg noisy=0
RTAIL tail VSS 1meg noisy=0
.ends

.subckt section4 INP INN OUTP OUTN VC IBIAS_P IBIAS_N VDD VSS
XRAP INP XP VSS noise_string
XRBP XP YP VSS noise_string
C1P XP OUTP {m*c2}
C2P YP VSS {c2}
XBUFP YP OUTP VSS noise_buffer
XRAN INN XN VSS noise_string
XRBN XN YN VSS noise_string
C1N XN OUTN {m*c2}
C2N YN VSS {c2}
XBUFN YN OUTN VSS noise_buffer

* The bias inputs, the supply and VC take the testbench's currents
RBIASP IBIAS_P VDD 1meg noisy=0
RBIASN IBIAS_N VDD 1meg noisy=0
RDD VDD VSS 1meg noisy=0
RVC VC VSS 1meg noisy=0
.ends
