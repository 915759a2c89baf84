* Ideal section 4 of known f0 and Q: resistors whose conductance follows VC, ideal capacitors, one-pole buffers
* Each half: Ra from IN to X, Rb from X to Y, C1 from X to OUT, C2 from Y to VSS, a buffer from Y to OUT.
* Each resistor passes gk*(VC - vt) of conductance, or 1/rfix when rfix is not 0, in five equal pieces. C1 of the
* P half is kp*m*c2 and of the N half kn*m*c2. The buffer has a0 of gain and one pole, so that in unity feedback
* it closes at fu. The strings and buffers hold the nets that the search's node sets name, so that the fragment
* runs unchanged; the buffer's are held by resistors and carry no signal.

.param c2=1p m=6 kp=1 kn=1 gk=1e-5 vt=1 rfix=0 a0=1e6 fu=50meg

.subckt ideal_piece A B VC
B1 A B I = 5*(v(A) - v(B))*({rfix} > 0 ? 1/max({rfix}, 1e-3) : {gk}*max(v(VC) - {vt}, 1e-9))
.ends

.subckt ideal_string A B VC VSS
X1 A n1 VC ideal_piece
X2 n1 n2 VC ideal_piece
X3 n2 n3 VC ideal_piece
X4 n3 n4 VC ideal_piece
X5 n4 B VC ideal_piece
.ends

.subckt ideal_buffer IN OUT VSS
EGAIN drive VSS IN OUT {a0}
RPOLE drive pole 1k
CPOLE pole VSS {a0/(6.283185307179586*fu*1k)}
ECOPY OUT VSS pole VSS 1
RBIAS_N bias_n VSS 1meg
RBIAS_N_LOW bias_n_low VSS 1meg
RCAS_N cas_n VSS 1meg
RCAS_N_LOW cas_n_low VSS 1meg
RCAS_P cas_p VSS 1meg
RFOLD_FB fold_fb VSS 1meg
RFOLD_IN fold_in VSS 1meg
RHIGH_Z high_z VSS 1meg
RLOAD_FB load_fb VSS 1meg
RLOAD_IN load_in VSS 1meg
RMIRROR mirror VSS 1meg
RTAIL tail VSS 1meg
.ends

.subckt section4 INP INN OUTP OUTN VC IBIAS_P IBIAS_N VDD VSS
XRAP INP XP VC VSS ideal_string
XRBP XP YP VC VSS ideal_string
C1P XP OUTP {kp*m*c2}
C2P YP VSS {c2}
XBUFP YP OUTP VSS ideal_buffer
XRAN INN XN VC VSS ideal_string
XRBN XN YN VC VSS ideal_string
C1N XN OUTN {kn*m*c2}
C2N YN VSS {c2}
XBUFN YN OUTN VSS ideal_buffer

* The bias inputs and the supply take the testbench's currents
RBIASP IBIAS_P VDD 1meg
RBIASN IBIAS_N VDD 1meg
RDD VDD VSS 1meg
.ends
