* Ideal buffer of known loop gain, output resistance, offset, noise and supply current

.param a0=1000 p1=40k p2=200meg ro=1 vos=0 rn=1 kdd=33 pin=1e15 cfb=1e-18

.subckt buffer IN OUT FB IBIAS VDD VSS

* Draw the bias from VDD and a multiple of it as the rest of the supply
VBIAS VDD IBIAS 0
FDD VDD VSS VBIAS {kdd - 1}

* Add the input noise resistor and offset
RN IN noisy {rn}
VOS shifted noisy {vos}

* Delay IN alone by a pole of its own, noiselessly, so that the closed loop differs from the loop
EIN early VSS shifted VSS 1
RIN early late 1k noisy=0
CIN late VSS {1/(6.283185307179586*pin*1k)}

* Amplify the difference from FB through two poles, with FB loaded like a gate
GA VSS a late FB {a0/1k}
CFB FB VSS {cfb}
RA a VSS 1k
CA a VSS {1/(6.283185307179586*p1*1k)}
EB b VSS a VSS 1
RB b c 1k
CB c VSS {1/(6.283185307179586*p2*1k)}
EO d VSS c VSS 1
RO d OUT {ro}
.ends
