* Ideal buffer of known loop gain, output resistance, offset, noise and supply current

.param a0=1000 p1=40k p2=200meg ro=1 vos=0 rn=1 kdd=33

.subckt buffer IN OUT IBIAS VDD VSS

* Draw the bias from VDD and a multiple of it as the rest of the supply
VBIAS VDD IBIAS 0
FDD VDD VSS VBIAS {kdd - 1}

* Add the input noise resistor and offset
RN IN noisy {rn}
VOS shifted noisy {vos}

* Amplify the difference from OUT through two poles
GA VSS a shifted OUT {a0/1k}
RA a VSS 1k
CA a VSS {1/(6.283185307179586*p1*1k)}
EB b VSS a VSS 1
RB b c 1k
CB c VSS {1/(6.283185307179586*p2*1k)}
EO d VSS c VSS 1
RO d OUT {ro}
.ends
