* clamp_1v2: Verilog-A view, stand-in for the datasheet tests
* The tests never load the model, so pre_osdi names no file.

.control
pre_osdi OSDI
.endc
.subckt clamp_1v2 VDD VSS
.model clamp_1v2_va rc_clamp
+ r_flat=143109
+ tc1=-0.00247
+ tc2=2.7e-06
+ tnom=25
+ cap_units=50
+ cap_floor=1.99886e-13
+ cap_step=5.5881e-13
+ cap_v0=0.420169
+ cap_width=0.23146
+ timer_load=6.42159e-13
+ trip_offset=0.106959
+ trip_slope=0.386319
+ trip_width=0.02
+ vtherm=0.0258649
+ up_w=70
+ up_is=1.3068e-07
+ up_vt=0.608915
+ up_n=0.914953
+ up_theta1=4.7765e-07
+ up_theta2=0.371624
+ up_sigma=0.00279814
+ up_lambda=2573.63
+ up_kappa=1
+ up_vlambda=1.15665e-05
+ down_w=35
+ down_is=1.60504e-06
+ down_vt=0.502544
+ down_n=1.5426
+ down_theta1=0.0624604
+ down_theta2=0.177865
+ down_sigma=0.0369867
+ down_lambda=0.231092
+ down_kappa=0.999991
+ down_vlambda=0.386786
+ restorer_w=1
+ restorer_is=3.9395e-07
+ restorer_vt=0.333263
+ restorer_n=1.56193
+ restorer_theta1=8.78578e-17
+ restorer_theta2=0.181935
+ restorer_sigma=-0.00974177
+ restorer_lambda=40.4991
+ restorer_kappa=1
+ restorer_vlambda=0.00815108
+ clamp_w=3200
+ clamp_is=2.43668e-06
+ clamp_vt=0.666316
+ clamp_n=1.32091
+ clamp_theta1=0.296874
+ clamp_theta2=0.274817
+ clamp_sigma=0.00787568
+ clamp_lambda=3.92043
+ clamp_kappa=0.711579
+ clamp_vlambda=0.0475578
+ gate_floor=2.10111e-12
+ gate_step=1.5625e-12
+ gate_v0=0.646691
+ gate_width=0.231457
+ gate_vdd=6.89637e-13
+ supply=7.09241e-13
Nclamp VDD VSS timer gate clamp_1v2_va
.ends clamp_1v2
