* Section 4 buffer, first cut

.subckt buffer_first_cut IN OUT IBIAS VDD VSS

* Input pair
* The pair bodies are tied to the tail in an n-well of their own. Without body effect the
* pair stays saturated down to 0.55 V at its gates, with the folding nodes near 0.65 V.
Xpair_in fold_in IN tail tail sg13_hv_pmos w=40u l=0.5u ng=4 m=1
Xpair_fb fold_fb OUT tail tail sg13_hv_pmos w=40u l=0.5u ng=4 m=1
Xtail tail IBIAS VDD VDD sg13_hv_pmos w=14u l=20u ng=14 m=1

* Folding sinks and NMOS cascodes
Xsink_in fold_in bias_n VSS VSS sg13_hv_nmos w=15u l=10u ng=10 m=1
Xsink_fb fold_fb bias_n VSS VSS sg13_hv_nmos w=15u l=10u ng=10 m=1
Xcasn_in mirror cas_n fold_in VSS sg13_hv_nmos w=10u l=1u ng=10 m=1
Xcasn_fb high_z cas_n fold_fb VSS sg13_hv_nmos w=10u l=1u ng=10 m=1

* Cascoded PMOS loads
* The loads are long on purpose. Their mirror pole sits near 2.5 MHz, far below the 40 to
* 50 MHz loop crossover, so there only the feedback half of the pair drives high_z and the
* mirror adds almost no phase.
Xload_in load_in mirror VDD VDD sg13_hv_pmos w=12u l=20u ng=4 m=1
Xload_fb load_fb mirror VDD VDD sg13_hv_pmos w=12u l=20u ng=4 m=1
Xcasp_in mirror cas_p load_in VDD sg13_hv_pmos w=10u l=1u ng=4 m=1
Xcasp_fb high_z cas_p load_fb VDD sg13_hv_pmos w=10u l=1u ng=4 m=1

* Compensation
Xcomp VSS high_z VSS VSS sg13_hv_nmos w=6u l=3u ng=1 m=1

* Source follower
Xfollower VDD high_z OUT VSS sg13_hv_nmos w=20u l=1u ng=1 m=1
Xfollower_sink OUT bias_n VSS VSS sg13_hv_nmos w=13.5u l=10u ng=9 m=1

* Bias input and NMOS mirror reference, cascoded as the sinks are
Xbias_in IBIAS IBIAS VDD VDD sg13_hv_pmos w=1u l=20u ng=1 m=1
Xbias_n_feed bias_n IBIAS VDD VDD sg13_hv_pmos w=1u l=20u ng=1 m=1
Xbias_n bias_n_low bias_n VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1
Xbias_n_cas bias_n cas_n bias_n_low VSS sg13_hv_nmos w=1u l=1u ng=1 m=1

* NMOS cascode bias
Xcas_n_feed cas_n IBIAS VDD VDD sg13_hv_pmos w=1u l=20u ng=1 m=1
Xcas_n_top cas_n cas_n cas_n_low VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
Xcas_n_bottom cas_n_low cas_n_low VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1

* PMOS cascode bias
Xcas_p_feed cas_p bias_n VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 m=1
Xcas_p_diode cas_p cas_p VDD VDD sg13_hv_pmos w=1u l=16u ng=1 m=1

.ends buffer_first_cut
