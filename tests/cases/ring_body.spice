* Hand case: a body tie of 60 Ohm in parallel with 10 + 20 Ohm, 20 Ohm in all
.subckt substrate_ring_trial D G S VSS
X0 D G S body sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Rw0 VSS n1 10
Rw1 n1 body 20
Rw2 VSS body 60
Cw0 body VSS 1f
.ends substrate_ring_trial
