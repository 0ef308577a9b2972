* threshold voltage against channel length, sg13_lv_nmos and sg13_lv_pmos
* corner.inc in the working folder holds the corner's .lib lines, .temp and .param vdd

.include corner.inc
.param tail_drop=0.02
.param vg_n=0.6
.param vg_p=0.5625

* BIAS AS SEEN BY THE INPUT PAIRS
* The NMOS pair's source sits a tail drop above ground, its drain at half supply.
* The PMOS pair's source sits a tail drop below the supply, its drain at half supply.
vsn sn 0 {tail_drop}
vgn gn 0 {vg_n}
vdn dn 0 {vdd/2}
vdd vdd 0 {vdd}
vsp sp 0 {vdd-tail_drop}
vgp gp 0 {vg_p}
vdp dp 0 {vdd/2}

* DEVICES UNDER TEST
.param length_um=0.13
xn dn gn sn 0 sg13_lv_nmos w=4u l={length_um*1e-6} ng=1 m=1
xp dp gp sp vdd sg13_lv_pmos w=4u l={length_um*1e-6} ng=1 m=1

.control
set num_threads=1
* ROWS FOR THE PLOT
* Each row is "vt_row length_um vth_nmos_v vth_pmos_v", read by scripts/plot_vt_length.tcl.
foreach length 0.13 0.15 0.18 0.22 0.26 0.3 0.4 0.5 0.65 0.8 1.0 1.3 1.6 2.0
  alterparam length_um = $length
  reset
  op
  let vtn = @n.xn.nsg13_lv_nmos[vth]
  let vtp = abs(@n.xp.nsg13_lv_pmos[vth])
  echo vt_row $length $&vtn $&vtp
end

* PMOS SLICE 7 OVERDRIVE
let vsg7 = vdd - 0.02 - 0.5625
echo vsg_slice7 = $&vsg7
.endc
.end
