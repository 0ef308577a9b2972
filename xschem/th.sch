v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p_vin lab=vin}
C {devices/opin.sym} -300 -370 0 0 {name=p_vh lab=vh}
C {devices/ipin.sym} -300 -340 0 0 {name=p_trk lab=trk}
C {devices/ipin.sym} -300 -310 0 0 {name=p_trk_b lab=trk_b}
C {devices/iopin.sym} -300 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -300 -250 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vh}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Switch: 12 um so a falling full-scale step settles in 2 ns at the slow corners with the drawn core's boost-loop wiring} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=Ch model=cap_cmim w=31.5e-6 l=31.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 lab=vh}
C {devices/lab_pin.sym} 0 180 0 1 {name=l6 lab=vss}
T {Hold capacitor, about 1.5 pF} 80 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=Cped model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l7 lab=vh}
C {devices/lab_pin.sym} 0 330 0 1 {name=l8 lab=trk_b}
T {Pedestal cancellation, about 18 fF, scaled with the switch: trk_b puts back the charge the switch takes out at mid-range} 80 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=Cb model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} 0 480 0 1 {name=l10 lab=bot}
T {Boost capacitor, about 0.73 pF: the boosted node also carries three n-wells, so it keeps Vgs near 0.9 VDD} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mchg l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l12 lab=top}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 20 600 0 1 {name=l14 lab=top}
T {Charges Cb to vdd in hold, 6 um to finish within the hold phase. Its gate follows the switch gate, so it is off while boosted} 80 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mdis l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l15 lab=bot}
C {devices/lab_pin.sym} 20 780 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -20 750 0 0 {name=l17 lab=trk_b}
C {devices/lab_pin.sym} 20 750 0 1 {name=l18 lab=vss}
T {Bottom plate to vss in hold} 80 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mbot l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l19 lab=vin}
C {devices/lab_pin.sym} 20 930 0 1 {name=l20 lab=bot}
C {devices/lab_pin.sym} -20 900 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 20 900 0 1 {name=l22 lab=vss}
T {Bottom plate onto vin in track} 80 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mpass l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l23 lab=top}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l24 lab=gate}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l25 lab=pgate}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l26 lab=top}
T {Passes the boosted top plate to the gate. N-well on the boosted node} 80 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpoff l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l27 lab=top}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l28 lab=pgate}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l30 lab=top}
T {Holds Mpass off in hold. Weak, so Mpon wins at the start of track} 80 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=Mpon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l31 lab=pgate}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l32 lab=bot}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l33 lab=trk}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l34 lab=vss}
T {Starts the boost at the track edge. 2 um pulls pgate down fast, so the gate is boosted early in track} 80 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mpong l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l35 lab=pgate}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l36 lab=bot}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l37 lab=gate}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l38 lab=vss}
T {Keeps the Mpass gate on vin once boosted, so its Vsg stays at vdd} 80 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=Mcas l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l39 lab=gate}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l40 lab=mid}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l42 lab=vss}
T {Cascode on vdd keeps the pull-down Vds under 1.65 V against the boosted gate} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Moff l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l43 lab=mid}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l45 lab=trk_b}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l46 lab=vss}
T {Gate pull-down in hold} 80 1790 0 0 0.2 0.2 {}
