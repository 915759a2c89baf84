v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {section4_string.sym} 0 0 0 0 {name=XRaP}
C {lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 0 0 1 {name=l2 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {section4_string.sym} 400 0 0 0 {name=XRbP}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 520 0 0 1 {name=l6 sig_type=std_logic lab=YP}
C {lab_pin.sym} 400 -60 0 0 {name=l7 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {section4_string.sym} 0 400 0 0 {name=XRaN}
C {lab_pin.sym} -120 400 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 120 400 0 1 {name=l10 sig_type=std_logic lab=XN}
C {lab_pin.sym} 0 340 0 0 {name=l11 sig_type=std_logic lab=VC}
C {lab_pin.sym} 0 460 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {section4_string.sym} 400 400 0 0 {name=XRbN}
C {lab_pin.sym} 280 400 0 0 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 520 400 0 1 {name=l14 sig_type=std_logic lab=YN}
C {lab_pin.sym} 400 340 0 0 {name=l15 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 460 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {buffer.sym} 900 0 0 0 {name=XbufP}
C {lab_pin.sym} 780 -20 0 0 {name=l17 sig_type=std_logic lab=YP}
C {lab_pin.sym} 780 20 0 0 {name=l18 sig_type=std_logic lab=IBIAS_P}
C {lab_pin.sym} 1020 0 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 20 0 1 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 900 -60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {buffer.sym} 900 400 0 0 {name=XbufN}
C {lab_pin.sym} 780 380 0 0 {name=l23 sig_type=std_logic lab=YN}
C {lab_pin.sym} 780 420 0 0 {name=l24 sig_type=std_logic lab=IBIAS_N}
C {lab_pin.sym} 1020 400 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1020 420 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 900 340 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 460 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {mim_array_large.sym} 500 800 0 0 {name=Xarray}
C {lab_pin.sym} 340 740 0 0 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 660 740 0 1 {name=l30 sig_type=std_logic lab=XN}
C {lab_pin.sym} 340 780 0 0 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 780 0 1 {name=l32 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 340 820 0 0 {name=l33 sig_type=std_logic lab=YP}
C {lab_pin.sym} 660 820 0 1 {name=l34 sig_type=std_logic lab=YN}
C {lab_pin.sym} 340 860 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 860 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 920 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VC}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IBIAS_P}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IBIAS_N}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
