v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Segments: rppd 4u x 1.3u, about 102 ohm each, 1.63 kohm in all with the three in ladder_mid, so the string draws 0.37 mA} -200 -1400 0 0 0.3 0.3 {}
T {Wide segments keep the 0.5 um end effects and width error small against the body} -200 -1370 0 0 0.3 0.3 {}
T {Taps: cap_cmim 18u x 18u, about 0.5 pF, holds one slice's residual kick to about 1 mV} -200 -1340 0 0 0.3 0.3 {}
T {R_seg * C_tap is about 50 ps, far under the 0.2 ns that start-up allows} -200 -1310 0 0 0.3 0.3 {}
T {Taps 6 to 9 and the segments between them are in ladder_mid, which the core holds} -200 -1280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -1250 0 0 {name=p_vrefp lab=vrefp}
C {devices/iopin.sym} -200 -1220 0 0 {name=p_vrefn lab=vrefn}
C {devices/opin.sym} -200 -1130 0 0 {name=p_tap1 lab=tap1}
C {devices/opin.sym} -200 -1100 0 0 {name=p_tap2 lab=tap2}
C {devices/opin.sym} -200 -1070 0 0 {name=p_tap3 lab=tap3}
C {devices/opin.sym} -200 -1040 0 0 {name=p_tap4 lab=tap4}
C {devices/opin.sym} -200 -1010 0 0 {name=p_tap5 lab=tap5}
C {devices/opin.sym} -200 -980 0 0 {name=p_tap6 lab=tap6}
C {devices/opin.sym} -200 -890 0 0 {name=p_tap9 lab=tap9}
C {devices/opin.sym} -200 -860 0 0 {name=p_tap10 lab=tap10}
C {devices/opin.sym} -200 -830 0 0 {name=p_tap11 lab=tap11}
C {devices/opin.sym} -200 -800 0 0 {name=p_tap12 lab=tap12}
C {devices/opin.sym} -200 -770 0 0 {name=p_tap13 lab=tap13}
C {devices/opin.sym} -200 -740 0 0 {name=p_tap14 lab=tap14}
C {devices/opin.sym} -200 -710 0 0 {name=p_tap15 lab=tap15}
C {devices/iopin.sym} -200 -1190 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l_r1p lab=tap1}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l_r1m lab=vrefn}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l_r2p lab=tap2}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l_r2m lab=tap1}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R3 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l_r3p lab=tap3}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l_r3m lab=tap2}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R4 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l_r4p lab=tap4}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l_r4m lab=tap3}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=R5 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l_r5p lab=tap5}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l_r5m lab=tap4}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R6 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l_r6p lab=tap6}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l_r6m lab=tap5}
C {sg13g2_pr/rppd.sym} 200 -1000 0 0 {name=R10 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1030 0 0 {name=l_r10p lab=tap10}
C {devices/lab_pin.sym} 200 -970 0 0 {name=l_r10m lab=tap9}
C {sg13g2_pr/rppd.sym} 200 -1100 0 0 {name=R11 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1130 0 0 {name=l_r11p lab=tap11}
C {devices/lab_pin.sym} 200 -1070 0 0 {name=l_r11m lab=tap10}
C {sg13g2_pr/rppd.sym} 200 -1200 0 0 {name=R12 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1230 0 0 {name=l_r12p lab=tap12}
C {devices/lab_pin.sym} 200 -1170 0 0 {name=l_r12m lab=tap11}
C {sg13g2_pr/rppd.sym} 200 -1300 0 0 {name=R13 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1330 0 0 {name=l_r13p lab=tap13}
C {devices/lab_pin.sym} 200 -1270 0 0 {name=l_r13m lab=tap12}
C {sg13g2_pr/rppd.sym} 200 -1400 0 0 {name=R14 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1430 0 0 {name=l_r14p lab=tap14}
C {devices/lab_pin.sym} 200 -1370 0 0 {name=l_r14m lab=tap13}
C {sg13g2_pr/rppd.sym} 200 -1500 0 0 {name=R15 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1530 0 0 {name=l_r15p lab=tap15}
C {devices/lab_pin.sym} 200 -1470 0 0 {name=l_r15m lab=tap14}
C {sg13g2_pr/rppd.sym} 200 -1600 0 0 {name=R16 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -1630 0 0 {name=l_r16p lab=vrefp}
C {devices/lab_pin.sym} 200 -1570 0 0 {name=l_r16m lab=tap15}
C {sg13g2_pr/cap_cmim.sym} 500 -150 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l_c1p lab=tap1}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l_c1m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -250 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l_c2p lab=tap2}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l_c2m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -350 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l_c3p lab=tap3}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l_c3m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -450 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l_c4p lab=tap4}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l_c4m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -550 0 0 {name=C5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -580 0 0 {name=l_c5p lab=tap5}
C {devices/lab_pin.sym} 500 -520 0 0 {name=l_c5m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1050 0 0 {name=C10 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1080 0 0 {name=l_c10p lab=tap10}
C {devices/lab_pin.sym} 500 -1020 0 0 {name=l_c10m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1150 0 0 {name=C11 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1180 0 0 {name=l_c11p lab=tap11}
C {devices/lab_pin.sym} 500 -1120 0 0 {name=l_c11m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1250 0 0 {name=C12 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1280 0 0 {name=l_c12p lab=tap12}
C {devices/lab_pin.sym} 500 -1220 0 0 {name=l_c12m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1350 0 0 {name=C13 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1380 0 0 {name=l_c13p lab=tap13}
C {devices/lab_pin.sym} 500 -1320 0 0 {name=l_c13m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1450 0 0 {name=C14 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1480 0 0 {name=l_c14p lab=tap14}
C {devices/lab_pin.sym} 500 -1420 0 0 {name=l_c14m lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -1550 0 0 {name=C15 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -1580 0 0 {name=l_c15p lab=tap15}
C {devices/lab_pin.sym} 500 -1520 0 0 {name=l_c15m lab=vss}
