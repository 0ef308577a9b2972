.include sg13g2_stdcell.spice

.subckt encoder_cosim clk rst_n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ d0 d1 d2 d3 vdd vss

* INPUT BUFFERS
Xbuf_clk clk_buf clk vdd vss sg13g2_buf_1
Xbuf_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
Xbuf_t1 t1_buf t1 vdd vss sg13g2_buf_1
Xbuf_t2 t2_buf t2 vdd vss sg13g2_buf_1
Xbuf_t3 t3_buf t3 vdd vss sg13g2_buf_1
Xbuf_t4 t4_buf t4 vdd vss sg13g2_buf_1
Xbuf_t5 t5_buf t5 vdd vss sg13g2_buf_1
Xbuf_t6 t6_buf t6 vdd vss sg13g2_buf_1
Xbuf_t7 t7_buf t7 vdd vss sg13g2_buf_1
Xbuf_t8 t8_buf t8 vdd vss sg13g2_buf_1
Xbuf_t9 t9_buf t9 vdd vss sg13g2_buf_1
Xbuf_t10 t10_buf t10 vdd vss sg13g2_buf_1
Xbuf_t11 t11_buf t11 vdd vss sg13g2_buf_1
Xbuf_t12 t12_buf t12 vdd vss sg13g2_buf_1
Xbuf_t13 t13_buf t13 vdd vss sg13g2_buf_1
Xbuf_t14 t14_buf t14 vdd vss sg13g2_buf_1
Xbuf_t15 t15_buf t15 vdd vss sg13g2_buf_1

* BRIDGES AND ENCODER
Abridge_in [t15_buf t14_buf t13_buf t12_buf t11_buf t10_buf t9_buf t8_buf t7_buf t6_buf
+ t5_buf t4_buf t3_buf t2_buf t1_buf rst_n_buf clk_buf]
+ [t15_dig t14_dig t13_dig t12_dig t11_dig t10_dig t9_dig t8_dig t7_dig t6_dig
+ t5_dig t4_dig t3_dig t2_dig t1_dig rst_n_dig clk_dig] encoder_adc
Aencoder [t15_dig t14_dig t13_dig t12_dig t11_dig t10_dig t9_dig t8_dig t7_dig t6_dig
+ t5_dig t4_dig t3_dig t2_dig t1_dig rst_n_dig clk_dig]
+ [d3_dig d2_dig d1_dig d0_dig] encoder_vvp
Abridge_out [d3_dig d2_dig d1_dig d0_dig] [d3 d2 d1 d0] encoder_dac

* Equal thresholds keep the bridge from passing an unknown level. Icarus takes
* 0 to x and x to 1 as two rising edges, which would clock both registers twice.
.model encoder_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model encoder_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/encoder_cosim.vvp"] delay=100p
.model encoder_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends encoder_cosim
