v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input static preamplifier into an NMOS-input StrongARM with a NOR SR latch behind matched inverters} -600 -1200 0 0 0.3 0.3 {}
T {The latch evaluates while clk is high. q is 1 when inp is above inn, and holds through reset} -600 -1170 0 0 0.3 0.3 {}
T {The preamplifier's loads go to vdd, so the latch's pair sees about 1 V of Vgs at every slice} -600 -1140 0 0 0.3 0.3 {}
T {RB sets the current of the diode MB from vdd and MN0 mirrors it. The bias is passive, so there is no start-up state} -600 -1110 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -900 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -600 -870 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -600 -840 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -600 -810 0 0 {name=p3 lab=q}
C {devices/opin.sym} -600 -780 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -750 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=RB w=0.5e-6 l=270e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l_RB_p lab=vdd}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l_RB_m lab=nbias}
T {Bias resistor: rppd for its small temperature coefficient. About 5.6 uA at tt} 60 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MB l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l_MB_d lab=nbias}
C {devices/lab_pin.sym} -20 -700 0 1 {name=l_MB_g lab=nbias}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l_MB_s lab=vss}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l_MB_b lab=vss}
T {Bias diode: 0.75 um, so the bias branch draws 1.9 uA less than at 1 um. RB at 270 um keeps the tail current within 0.2 % of the 1 um diode's} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MN0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l_MN0_d lab=ntail}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l_MN0_g lab=nbias}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l_MN0_s lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l_MN0_b lab=vss}
T {Tail: 5.3 times the diode, about 32 uA at tt} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MN1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MN1_d lab=nn}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l_MN1_g lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MN1_s lab=ntail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MN1_b lab=vss}
T {Preamplifier pair in weak inversion: WL 6.4 um2 for 2.2 mV pair sigma, which dominates this slice's offset. L 0.4 um so the tail node settles in time} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_MN2_d lab=np}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l_MN2_g lab=inn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MN2_s lab=ntail}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MN2_b lab=vss}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RL1 w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l_RL1_p lab=vdd}
C {devices/lab_pin.sym} 0 130 0 1 {name=l_RL1_m lab=nn}
T {Loads about 15 kohm, outputs near vdd - 0.2 V, shortened with cmp_p's so both recover from a full-scale step before the clock with the drawn wiring} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=RL2 w=1e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l_RL2_p lab=vdd}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l_RL2_m lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MT l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l_MT_d lab=tail}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l_MT_g lab=clk}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l_MT_s lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l_MT_b lab=vss}
T {Latch tail switch} 460 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -500 0 0 {name=M1 l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l_M1_d lab=da}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l_M1_g lab=np}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l_M1_s lab=tail}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l_M1_b lab=vss}
T {Latch pair: small, because its Cgs kicks the 21 kohm preamplifier outputs and, through the pair's Cgd, vh. The preamplifier's gain of 5 hides its mismatch} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M2 l=0.3u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_M2_d lab=db}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l_M2_g lab=nn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_M2_s lab=tail}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_M2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M3 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l_M3_d lab=oa}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l_M3_g lab=ob}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l_M3_s lab=da}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M3_b lab=vss}
T {Cross-coupled NMOS of the latch: WL 0.9 um2, kept from the first cut. Its mismatch reaches the input divided by the preamplifier gain} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l_M4_d lab=ob}
C {devices/lab_pin.sym} 380 100 0 1 {name=l_M4_g lab=oa}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_M4_s lab=db}
C {devices/lab_pin.sym} 420 100 0 1 {name=l_M4_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=M5 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l_M5_s lab=vdd}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l_M5_g lab=ob}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l_M5_d lab=oa}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l_M5_b lab=vdd}
T {Cross-coupled PMOS of the latch: WL 0.6 um2, kept from the first cut} 860 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=M6 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l_M6_s lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l_M6_g lab=oa}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l_M6_d lab=ob}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l_M6_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l_MR1_s lab=vdd}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l_MR1_g lab=clk}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l_MR1_d lab=oa}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_MR1_b lab=vdd}
T {Reset to vdd while clk is low} 860 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l_MR2_s lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l_MR2_g lab=clk}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l_MR2_d lab=ob}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l_MR2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l_MQP1_s lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l_MQP1_g lab=ob_b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MQP1_d lab=qx}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l_MQP1_b lab=vdd}
T {NOR SR latch, q = NOR(ob_b, qb). Twice the first cut's widths, because q and qb drive the drawn core's output wires} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l_MQP2_s lab=qx}
C {devices/lab_pin.sym} 780 100 0 1 {name=l_MQP2_g lab=qb}
C {devices/lab_pin.sym} 820 130 0 1 {name=l_MQP2_d lab=q}
C {devices/lab_pin.sym} 820 100 0 1 {name=l_MQP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -900 0 0 {name=MQN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l_MQN1_d lab=q}
C {devices/lab_pin.sym} 1180 -900 0 1 {name=l_MQN1_g lab=ob_b}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l_MQN1_s lab=vss}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l_MQN1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MQN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l_MQN2_d lab=q}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l_MQN2_g lab=qb}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l_MQN2_s lab=vss}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l_MQN2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l_MBP1_s lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l_MBP1_g lab=oa_b}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l_MBP1_d lab=qbx}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l_MBP1_b lab=vdd}
T {qb = NAND(ob, q)} 1260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l_MBP2_s lab=qbx}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l_MBP2_g lab=q}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l_MBP2_d lab=qb}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l_MBP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l_MBN1_d lab=qb}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l_MBN1_g lab=oa_b}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MBN1_s lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l_MBN1_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l_MBN2_d lab=qb}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MBN2_g lab=q}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l_MBN2_s lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l_MBN2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -460 0 0 {name=MIP_oa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -340 0 0 {name=MIN_oa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l_MIP_oa_s lab=vdd}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l_MIP_oa_b lab=vdd}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l_MIP_oa_d lab=oa_b}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l_MIN_oa_d lab=oa_b}
C {devices/lab_pin.sym} 1620 -340 0 1 {name=l_MIN_oa_b lab=vss}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l_MIN_oa_s lab=vss}
C {devices/lab_pin.sym} 1580 -460 0 0 {name=l_MIP_oa_g lab=oa}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l_MIN_oa_g lab=oa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -460 0 0 {name=MIP_ob l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -340 0 0 {name=MIN_ob l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -490 0 1 {name=l_MIP_ob_s lab=vdd}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l_MIP_ob_b lab=vdd}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l_MIP_ob_d lab=ob_b}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l_MIN_ob_d lab=ob_b}
C {devices/lab_pin.sym} 1920 -340 0 1 {name=l_MIN_ob_b lab=vss}
C {devices/lab_pin.sym} 1920 -310 0 1 {name=l_MIN_ob_s lab=vss}
C {devices/lab_pin.sym} 1880 -460 0 0 {name=l_MIP_ob_g lab=ob}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l_MIN_ob_g lab=ob}
T {Matched inverters on oa and ob: both start each decision in the same state, so the latch load does not depend on q. Sized to drive the wider SR latch} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l_MR3_s lab=vdd}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l_MR3_b lab=vdd}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l_MR3_d lab=da}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l_MR3_g lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l_MR4_s lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l_MR4_b lab=vdd}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l_MR4_d lab=db}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l_MR4_g lab=clk}
T {Reset of da and db as well as oa and ob, so no decision leaves charge on the pair drains for the next one} 2300 -560 0 0 0.2 0.2 {}
