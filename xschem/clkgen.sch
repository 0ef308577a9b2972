v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Unit inverter: nmos 0.5u, pmos 1.0u, L = 0.13u. Sizes below are in units.} 0 -400 0 0 0.3 0.3 {}
T {trk_b leads trk by one 3x stage, so the hold edge is set by trk_b rising and the track phase starts with both off for about 25 ps.} 0 -370 0 0 0.3 0.3 {}
T {The comparator clocks trail the hold edge by about 0.53 ns at tt, so the preamplifiers have settled when the latches start.} 0 -340 0 0 0.3 0.3 {}
T {cmpp and cmpn split at del_2 and each passes three stages, a pass gate and two inverters or three inverters, with equal loads.} 0 -310 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} 0 -260 0 0 {name=p_trk lab=trk}
C {devices/opin.sym} 0 -240 0 0 {name=p_trk_b lab=trk_b}
C {devices/opin.sym} 0 -220 0 0 {name=p_cmpn lab=cmpn}
C {devices/opin.sym} 0 -200 0 0 {name=p_cmpp lab=cmpp}
C {devices/opin.sym} 0 -180 0 0 {name=p_enc_clk lab=enc_clk}
C {devices/iopin.sym} 0 -160 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN_in l=0.13u w=.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l_in_1 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l_in_2 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_in_3 lab=clk_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_in_4 lab=clk_n}
C {devices/lab_pin.sym} 220 60 0 1 {name=l_in_5 lab=vss}
C {devices/lab_pin.sym} 220 90 0 1 {name=l_in_6 lab=vss}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l_in_7 lab=clk}
C {devices/lab_pin.sym} 180 60 0 0 {name=l_in_8 lab=clk}
T {1x input stage: a light load on the 50 ohm clock line} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP_buf l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN_buf l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l_buf_1 lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l_buf_2 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_buf_3 lab=clk_p}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_buf_4 lab=clk_p}
C {devices/lab_pin.sym} 420 60 0 1 {name=l_buf_5 lab=vss}
C {devices/lab_pin.sym} 420 90 0 1 {name=l_buf_6 lab=vss}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l_buf_7 lab=clk_n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l_buf_8 lab=clk_n}
T {3x} 340 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP_trkb l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN_trkb l=0.13u w=4.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l_trkb_1 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l_trkb_2 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_trkb_3 lab=trk_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_trkb_4 lab=trk_b}
C {devices/lab_pin.sym} 620 60 0 1 {name=l_trkb_5 lab=vss}
C {devices/lab_pin.sym} 620 90 0 1 {name=l_trkb_6 lab=vss}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l_trkb_7 lab=clk_p}
C {devices/lab_pin.sym} 580 60 0 0 {name=l_trkb_8 lab=clk_p}
T {9x: drives the bootstrap switches and the pedestal cap} 540 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP_trkpre l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN_trkpre l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l_trkpre_1 lab=vdd}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l_trkpre_2 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_trkpre_3 lab=trk_pre}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_trkpre_4 lab=trk_pre}
C {devices/lab_pin.sym} 820 60 0 1 {name=l_trkpre_5 lab=vss}
C {devices/lab_pin.sym} 820 90 0 1 {name=l_trkpre_6 lab=vss}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l_trkpre_7 lab=clk_p}
C {devices/lab_pin.sym} 780 60 0 0 {name=l_trkpre_8 lab=clk_p}
T {3x} 740 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=MP_trk l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MN_trk l=0.13u w=4.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l_trk_1 lab=vdd}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l_trk_2 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_trk_3 lab=trk}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_trk_4 lab=trk}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l_trk_5 lab=vss}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l_trk_6 lab=vss}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l_trk_7 lab=trk_pre}
C {devices/lab_pin.sym} 980 60 0 0 {name=l_trk_8 lab=trk_pre}
T {9x} 940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MP_del1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MN_del1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 1 {name=l_del1_1 lab=vdd}
C {devices/lab_pin.sym} 220 340 0 1 {name=l_del1_2 lab=vdd}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_del1_3 lab=del_1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_del1_4 lab=del_1}
C {devices/lab_pin.sym} 220 460 0 1 {name=l_del1_5 lab=vss}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_del1_6 lab=vss}
C {devices/lab_pin.sym} 180 340 0 0 {name=l_del1_7 lab=clk_p}
C {devices/lab_pin.sym} 180 460 0 0 {name=l_del1_8 lab=clk_p}
T {2x stages of the comparator clock delay} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=MP_del2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MN_del2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 1 {name=l_del2_1 lab=vdd}
C {devices/lab_pin.sym} 420 340 0 1 {name=l_del2_2 lab=vdd}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_del2_3 lab=del_2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_del2_4 lab=del_2}
C {devices/lab_pin.sym} 420 460 0 1 {name=l_del2_5 lab=vss}
C {devices/lab_pin.sym} 420 490 0 1 {name=l_del2_6 lab=vss}
C {devices/lab_pin.sym} 380 340 0 0 {name=l_del2_7 lab=slow_2}
C {devices/lab_pin.sym} 380 460 0 0 {name=l_del2_8 lab=slow_2}
T {2x} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MP_del3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MN_del3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 1 {name=l_del3_1 lab=vdd}
C {devices/lab_pin.sym} 620 340 0 1 {name=l_del3_2 lab=vdd}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_del3_3 lab=del_3}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_del3_4 lab=del_3}
C {devices/lab_pin.sym} 620 460 0 1 {name=l_del3_5 lab=vss}
C {devices/lab_pin.sym} 620 490 0 1 {name=l_del3_6 lab=vss}
C {devices/lab_pin.sym} 580 340 0 0 {name=l_del3_7 lab=del_2}
C {devices/lab_pin.sym} 580 460 0 0 {name=l_del3_8 lab=del_2}
T {2x} 540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 340 0 0 {name=MP_cmpnpre l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MN_cmpnpre l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l_cmpnpre_1 lab=vdd}
C {devices/lab_pin.sym} 820 340 0 1 {name=l_cmpnpre_2 lab=vdd}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_cmpnpre_3 lab=cmpn_pre}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_cmpnpre_4 lab=cmpn_pre}
C {devices/lab_pin.sym} 820 460 0 1 {name=l_cmpnpre_5 lab=vss}
C {devices/lab_pin.sym} 820 490 0 1 {name=l_cmpnpre_6 lab=vss}
C {devices/lab_pin.sym} 780 340 0 0 {name=l_cmpnpre_7 lab=del_3}
C {devices/lab_pin.sym} 780 460 0 0 {name=l_cmpnpre_8 lab=del_3}
T {4x} 740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=MP_cmpn l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=MN_cmpn l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l_cmpn_1 lab=vdd}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l_cmpn_2 lab=vdd}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_cmpn_3 lab=cmpn}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_cmpn_4 lab=cmpn}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l_cmpn_5 lab=vss}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l_cmpn_6 lab=vss}
C {devices/lab_pin.sym} 980 340 0 0 {name=l_cmpn_7 lab=cmpn_pre}
C {devices/lab_pin.sym} 980 460 0 0 {name=l_cmpn_8 lab=cmpn_pre}
T {12x: eight NMOS slices and the clock wire} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 740 0 0 {name=MP_cmpppre l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MN_cmpppre l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 710 0 1 {name=l_cmpppre_1 lab=vdd}
C {devices/lab_pin.sym} 820 740 0 1 {name=l_cmpppre_2 lab=vdd}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_cmpppre_3 lab=cmpp_pre}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_cmpppre_4 lab=cmpp_pre}
C {devices/lab_pin.sym} 820 860 0 1 {name=l_cmpppre_5 lab=vss}
C {devices/lab_pin.sym} 820 890 0 1 {name=l_cmpppre_6 lab=vss}
C {devices/lab_pin.sym} 780 740 0 0 {name=l_cmpppre_7 lab=cmpp_mid}
C {devices/lab_pin.sym} 780 860 0 0 {name=l_cmpppre_8 lab=cmpp_mid}
T {4x} 740 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 740 0 0 {name=MP_cmpp l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 860 0 0 {name=MN_cmpp l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l_cmpp_1 lab=vdd}
C {devices/lab_pin.sym} 1020 740 0 1 {name=l_cmpp_2 lab=vdd}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l_cmpp_3 lab=cmpp}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l_cmpp_4 lab=cmpp}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l_cmpp_5 lab=vss}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l_cmpp_6 lab=vss}
C {devices/lab_pin.sym} 980 740 0 0 {name=l_cmpp_7 lab=cmpp_pre}
C {devices/lab_pin.sym} 980 860 0 0 {name=l_cmpp_8 lab=cmpp_pre}
T {12x: seven PMOS slices and the clock wire} 940 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 740 0 0 {name=MP_enc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MN_enc1 l=0.13u w=.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l_enc1_1 lab=vdd}
C {devices/lab_pin.sym} 220 740 0 1 {name=l_enc1_2 lab=vdd}
C {devices/lab_pin.sym} 220 770 0 1 {name=l_enc1_3 lab=enc_1}
C {devices/lab_pin.sym} 220 830 0 1 {name=l_enc1_4 lab=enc_1}
C {devices/lab_pin.sym} 220 860 0 1 {name=l_enc1_5 lab=vss}
C {devices/lab_pin.sym} 220 890 0 1 {name=l_enc1_6 lab=vss}
C {devices/lab_pin.sym} 180 740 0 0 {name=l_enc1_7 lab=cmpn}
C {devices/lab_pin.sym} 180 860 0 0 {name=l_enc1_8 lab=cmpn}
T {1x: enc_clk follows the reset edge of cmpn} 140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 740 0 0 {name=MP_enc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=MN_enc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 710 0 1 {name=l_enc2_1 lab=vdd}
C {devices/lab_pin.sym} 420 740 0 1 {name=l_enc2_2 lab=vdd}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_enc2_3 lab=enc_2}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_enc2_4 lab=enc_2}
C {devices/lab_pin.sym} 420 860 0 1 {name=l_enc2_5 lab=vss}
C {devices/lab_pin.sym} 420 890 0 1 {name=l_enc2_6 lab=vss}
C {devices/lab_pin.sym} 380 740 0 0 {name=l_enc2_7 lab=enc_1}
C {devices/lab_pin.sym} 380 860 0 0 {name=l_enc2_8 lab=enc_1}
T {2x} 340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=MP_enc3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MN_enc3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 710 0 1 {name=l_enc3_1 lab=vdd}
C {devices/lab_pin.sym} 620 740 0 1 {name=l_enc3_2 lab=vdd}
C {devices/lab_pin.sym} 620 770 0 1 {name=l_enc3_3 lab=enc_clk}
C {devices/lab_pin.sym} 620 830 0 1 {name=l_enc3_4 lab=enc_clk}
C {devices/lab_pin.sym} 620 860 0 1 {name=l_enc3_5 lab=vss}
C {devices/lab_pin.sym} 620 890 0 1 {name=l_enc3_6 lab=vss}
C {devices/lab_pin.sym} 580 740 0 0 {name=l_enc3_7 lab=enc_2}
C {devices/lab_pin.sym} 580 860 0 0 {name=l_enc3_8 lab=enc_2}
T {4x: the encoder's clock buffer} 540 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=MP_slow1 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=MN_slow1 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l_slow1_1 lab=vdd}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l_slow1_2 lab=vdd}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l_slow1_3 lab=slow_1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l_slow1_4 lab=slow_1}
C {devices/lab_pin.sym} 1420 460 0 1 {name=l_slow1_5 lab=vss}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l_slow1_6 lab=vss}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l_slow1_7 lab=del_1}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l_slow1_8 lab=del_1}
T {Slow stages at L = 0.35 um, the bulk of the comparator clock delay. 0.5 um left the PMOS decisions of the drawn core no time at ss_cold} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 340 0 0 {name=MP_slow2 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MN_slow2 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l_slow2_1 lab=vdd}
C {devices/lab_pin.sym} 1620 340 0 1 {name=l_slow2_2 lab=vdd}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l_slow2_3 lab=slow_2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l_slow2_4 lab=slow_2}
C {devices/lab_pin.sym} 1620 460 0 1 {name=l_slow2_5 lab=vss}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l_slow2_6 lab=vss}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l_slow2_7 lab=slow_1}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l_slow2_8 lab=slow_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 740 0 0 {name=MN_tg l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 710 0 1 {name=l_tgn_d lab=cmpp_mid}
C {devices/lab_pin.sym} 1380 740 0 0 {name=l_tgn_g lab=vdd}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l_tgn_s lab=del_2}
C {devices/lab_pin.sym} 1420 740 0 1 {name=l_tgn_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 860 0 0 {name=MP_tg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l_tgp_d lab=cmpp_mid}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l_tgp_g lab=vss}
C {devices/lab_pin.sym} 1420 890 0 1 {name=l_tgp_s lab=del_2}
C {devices/lab_pin.sym} 1420 860 0 1 {name=l_tgp_b lab=vdd}
T {Pass gate, always on, in place of the inverter del_3 of the cmpn path, so both clocks keep the same depth with opposite polarity} 1340 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 740 0 0 {name=MP_keepn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 860 0 0 {name=MN_keepn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 710 0 1 {name=l_keepn_1 lab=vdd}
C {devices/lab_pin.sym} 1720 740 0 1 {name=l_keepn_2 lab=vdd}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l_keepn_3 lab=del_3}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l_keepn_4 lab=del_3}
C {devices/lab_pin.sym} 1720 860 0 1 {name=l_keepn_5 lab=vss}
C {devices/lab_pin.sym} 1720 890 0 1 {name=l_keepn_6 lab=vss}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l_keepn_7 lab=cmpp_mid}
C {devices/lab_pin.sym} 1680 860 0 0 {name=l_keepn_8 lab=cmpp_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 740 0 0 {name=MP_keepp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 860 0 0 {name=MN_keepp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l_keepp_1 lab=vdd}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l_keepp_2 lab=vdd}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l_keepp_3 lab=cmpp_mid}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l_keepp_4 lab=cmpp_mid}
C {devices/lab_pin.sym} 1920 860 0 1 {name=l_keepp_5 lab=vss}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l_keepp_6 lab=vss}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l_keepp_7 lab=del_3}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l_keepp_8 lab=del_3}
T {Weak cross-coupled pair: pulls cmpp_mid and del_3 into step at every edge} 1840 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 740 0 0 {name=MP_cmppload l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MN_cmppload l=0.13u w=.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l_cmppload_1 lab=vdd}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l_cmppload_2 lab=vdd}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_cmppload_3 lab=cmpp_load}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_cmppload_4 lab=cmpp_load}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l_cmppload_5 lab=vss}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l_cmppload_6 lab=vss}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l_cmppload_7 lab=cmpp}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l_cmppload_8 lab=cmpp}
T {1x load on cmpp, as enc_1 loads cmpn} 1140 920 0 0 0.2 0.2 {}
T {Slow stage} 1540 520 0 0 0.2 0.2 {}
T {Keeper, cmpp_mid to del_3} 1640 960 0 0 0.2 0.2 {}
