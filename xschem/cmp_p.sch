v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input static preamplifier into a PMOS-input StrongARM with a push-pull SR latch behind matched inverters} -600 -1200 0 0 0.3 0.3 {}
T {The latch evaluates while clkb is low. q is 1 when inp is above inn, and holds through reset} -600 -1170 0 0 0.3 0.3 {}
T {The preamplifier's loads go to vss, so the latch's pair sees about 0.9 V of Vsg at every slice} -600 -1140 0 0 0.3 0.3 {}
T {RB sets the current of the diode MB from vdd and MP0 mirrors it. The bias is passive, so there is no start-up state} -600 -1110 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -900 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -600 -870 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -600 -840 0 0 {name=p2 lab=clkb}
C {devices/opin.sym} -600 -810 0 0 {name=p3 lab=q}
C {devices/opin.sym} -600 -780 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -750 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -720 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=RB w=0.5e-6 l=263e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l_RB_p lab=pbias}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l_RB_m lab=vss}
T {Bias resistor: rppd for its small temperature coefficient. About 5 uA at tt} 60 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MB l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l_MB_s lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 1 {name=l_MB_g lab=pbias}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l_MB_d lab=pbias}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l_MB_b lab=vdd}
T {Bias diode: 1.5 um, so the bias branch draws 1.6 uA less than at 2 um and pays for the equalisers' switching. RB at 263 um keeps the tail current of the 2 um diode} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MP0 l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l_MP0_s lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 1 {name=l_MP0_g lab=pbias}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l_MP0_d lab=ptail}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l_MP0_b lab=vdd}
T {Tail: 5.3 times the diode, about 23 uA at tt. Wide, so it stays saturated with little drop at ss_cold and 0.5625 V} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_MP1_s lab=ptail}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l_MP1_g lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_MP1_d lab=pn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_MP1_b lab=vdd}
T {Preamplifier pair in weak inversion: WL 3.6 um2 for 1.6 mV pair sigma, and the width raises gm/Id. Body on vdd, because a well on the tail adds a slow pole there} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.3u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l_MP2_s lab=ptail}
C {devices/lab_pin.sym} -20 -100 0 1 {name=l_MP2_g lab=inn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l_MP2_d lab=pp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RL1 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l_RL1_p lab=pn}
C {devices/lab_pin.sym} 0 130 0 1 {name=l_RL1_m lab=vss}
T {Loads about 15 kohm, outputs near 0.19 V. 22 kohm gave more gain, but with the drawn wiring the outputs had not recovered from a full-scale step by the clock at ss (startup). 4 um longer than cmp_n's, as their time constants differ} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -900 0 0 {name=RL2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l_RL2_p lab=pp}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l_RL2_m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l_MT_s lab=vdd}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l_MT_g lab=clkb}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l_MT_d lab=tail}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l_MT_b lab=vdd}
T {Latch tail switch: 8 um, so the wider pair and cross-coupled devices are not starved at ss_cold} 460 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l_M1_s lab=tail}
C {devices/lab_pin.sym} 380 -500 0 1 {name=l_M1_g lab=pp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l_M1_d lab=da}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l_M1_b lab=vdd}
T {Latch pair: 4 um. A wider pair turns the preamplifier's small output difference into a larger current difference before the latch regenerates, but its Cgs slows the preamplifier outputs' recovery after a full-scale step: at 9 um the drawn core decided wrongly after a step from 0.3 V at ss (core_decisions)} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l_M2_s lab=tail}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l_M2_g lab=pn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l_M2_d lab=db}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l_M2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l_M3_s lab=da}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l_M3_g lab=ob}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l_M3_d lab=oa}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l_M3_b lab=vdd}
T {Cross-coupled PMOS of the latch: twice the first cut, with the NMOS pair, so the regeneration runs against the drawn wiring on oa and ob. Three times was 0.1 ns faster at ss_cold but cost about 10 uW more in each slice} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l_M4_s lab=db}
C {devices/lab_pin.sym} 380 100 0 1 {name=l_M4_g lab=oa}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_M4_d lab=ob}
C {devices/lab_pin.sym} 420 100 0 1 {name=l_M4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -900 0 0 {name=M5 l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l_M5_d lab=oa}
C {devices/lab_pin.sym} 780 -900 0 1 {name=l_M5_g lab=ob}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l_M5_s lab=vss}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l_M5_b lab=vss}
T {Cross-coupled NMOS of the latch: twice the first cut. L = 0.3 um for its lower threshold, since |Vtp| + Vtn nearly fill the 1.08 V supply at ss_cold} 860 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=M6 l=0.3u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l_M6_d lab=ob}
C {devices/lab_pin.sym} 780 -700 0 1 {name=l_M6_g lab=oa}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l_M6_s lab=vss}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l_M6_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l_MR1_d lab=oa}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l_MR1_g lab=clkb}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l_MR1_s lab=vss}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l_MR1_b lab=vss}
T {Reset to vss while clkb is high} 860 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l_MR2_d lab=ob}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l_MR2_g lab=clkb}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l_MR2_s lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l_MR2_b lab=vss}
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
T {Matched inverters on oa and ob: both start each decision in the same state, so their load on the latch does not depend on q. MQN and MBN load oa and ob directly, with only their gate overlap to q and qb. Sized to drive the SR latch} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l_MR3_d lab=da}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l_MR3_b lab=vss}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l_MR3_s lab=vss}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l_MR3_g lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l_MR4_d lab=db}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l_MR4_b lab=vss}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l_MR4_s lab=vss}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l_MR4_g lab=clkb}
T {Reset of da and db as well as oa and ob, so no decision leaves charge on the pair drains for the next one} 2300 -560 0 0 0.2 0.2 {}
T {Push-pull SR latch: oa pulls q down directly and, through oa_b, qb up, so q and qb move together rather than one after the other as in a NAND latch. ob does the same the other way} 860 -60 0 0 0.2 0.2 {}
T {Sized for the drawn core's 25 fF output wires. In reset oa and ob are low and both inverters high, so every driver is off and the keeper holds the state} 860 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MQN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l_MQN_d lab=q}
C {devices/lab_pin.sym} 780 100 0 1 {name=l_MQN_g lab=oa}
C {devices/lab_pin.sym} 820 130 0 1 {name=l_MQN_s lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l_MQN_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MQP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l_MQP_s lab=vdd}
C {devices/lab_pin.sym} 1180 -900 0 1 {name=l_MQP_g lab=ob_b}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l_MQP_d lab=q}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l_MQP_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l_MBP_s lab=vdd}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l_MBP_g lab=oa_b}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l_MBP_d lab=qb}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l_MBP_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -500 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l_MBN_d lab=qb}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l_MBN_g lab=ob}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l_MBN_s lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l_MBN_b lab=vss}
T {Keeper: two minimum-width inverters at L = 0.5 um, weak against the drivers and strong enough to hold q and qb through reset} 1260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MKP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l_MKP1_s lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 1 {name=l_MKP1_g lab=qb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l_MKP1_d lab=q}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l_MKP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MKN1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l_MKN1_d lab=q}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l_MKN1_g lab=qb}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MKN1_s lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l_MKN1_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MKP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l_MKP2_s lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 1 {name=l_MKP2_g lab=q}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l_MKP2_d lab=qb}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l_MKP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MKN2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l_MKN2_d lab=qb}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l_MKN2_g lab=q}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l_MKN2_s lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l_MKN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=MEQ_oa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l_MEQ_oa_d lab=pn}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l_MEQ_oa_g lab=oa}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l_MEQ_oa_s lab=pp}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l_MEQ_oa_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MEQ_ob l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l_MEQ_ob_d lab=pp}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l_MEQ_ob_g lab=ob}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l_MEQ_ob_s lab=pn}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l_MEQ_ob_b lab=vss}
T {Equalisers: once the latch has decided, the rising oa or ob shorts pn to pp until reset, so the preamplifier starts each sample from no difference rather than from the previous sample and the latch's kick. They stay off while oa and ob rise together at the start of a decision, because pn and pp sit about 0.2 V above vss. 1 um pulls pn and pp together within about 0.2 ns. Each adds its gate and about 2 fF of wiring to oa or ob, which cost 0.08 ns of decision time at ss} 2300 -40 0 0 0.2 0.2 {}
