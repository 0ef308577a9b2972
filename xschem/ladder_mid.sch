v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Taps 6 to 9 of the ladder with their decoupling and the three segments between them, drawn inside the core} -200 -1400 0 0 0.3 0.3 {}
T {Segments and tap capacitors are the same as in the rest of the ladder, so the string stays uniform} -200 -1370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -1250 0 0 {name=p_tap6 lab=tap6}
C {devices/iopin.sym} -200 -1220 0 0 {name=p_tap7 lab=tap7}
C {devices/iopin.sym} -200 -1190 0 0 {name=p_tap8 lab=tap8}
C {devices/iopin.sym} -200 -1160 0 0 {name=p_tap9 lab=tap9}
C {devices/iopin.sym} -200 -1130 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R7 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l_r7p lab=tap7}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l_r7m lab=tap6}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=R8 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l_r8p lab=tap8}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l_r8m lab=tap7}
C {sg13g2_pr/rppd.sym} 200 -900 0 0 {name=R9 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -930 0 0 {name=l_r9p lab=tap9}
C {devices/lab_pin.sym} 200 -870 0 0 {name=l_r9m lab=tap8}
C {sg13g2_pr/cap_cmim.sym} 500 -650 0 0 {name=C6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -680 0 0 {name=l_c6p lab=tap6}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l_c6m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -750 0 0 {name=C7 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -780 0 0 {name=l_c7p lab=tap7}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l_c7m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -850 0 0 {name=C8 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l_c8p lab=tap8}
C {devices/lab_pin.sym} 500 -820 0 0 {name=l_c8m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -950 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -980 0 0 {name=l_c9p lab=tap9}
C {devices/lab_pin.sym} 500 -920 0 0 {name=l_c9m lab=vss}
