function_ha_1: sulk_ha_1 through every transition of its 4 vectors (made by tclsh benches/function.tcl)
* walk 0 1 0 2 0 3 1 2 1 3 2 3 0
.option chgtol=1e-15 trtol=3
vvpwr vpwr 0 {vdd}
va a 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 120n {vdd}
+ 120.1n 0)
vb b 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 70n {vdd}
+ 70.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd}
+ 120.1n 0)
xdut a b 0 0 vpwr vpwr cout sum sulk_ha_1
ccout cout 0 {cload}
csum sum 0 {cload}
.tran 10p 130n 0 1n
* samples
.meas tran sample_0_cout find v(cout) at=9.5n
.meas tran sample_0_sum find v(sum) at=9.5n
.meas tran sample_1_cout find v(cout) at=19.5n
.meas tran sample_1_sum find v(sum) at=19.5n
.meas tran sample_2_cout find v(cout) at=29.5n
.meas tran sample_2_sum find v(sum) at=29.5n
.meas tran sample_3_cout find v(cout) at=39.5n
.meas tran sample_3_sum find v(sum) at=39.5n
.meas tran sample_4_cout find v(cout) at=49.5n
.meas tran sample_4_sum find v(sum) at=49.5n
.meas tran sample_5_cout find v(cout) at=59.5n
.meas tran sample_5_sum find v(sum) at=59.5n
.meas tran sample_6_cout find v(cout) at=69.5n
.meas tran sample_6_sum find v(sum) at=69.5n
.meas tran sample_7_cout find v(cout) at=79.5n
.meas tran sample_7_sum find v(sum) at=79.5n
.meas tran sample_8_cout find v(cout) at=89.5n
.meas tran sample_8_sum find v(sum) at=89.5n
.meas tran sample_9_cout find v(cout) at=99.5n
.meas tran sample_9_sum find v(sum) at=99.5n
.meas tran sample_10_cout find v(cout) at=109.5n
.meas tran sample_10_sum find v(sum) at=109.5n
.meas tran sample_11_cout find v(cout) at=119.5n
.meas tran sample_11_sum find v(sum) at=119.5n
.meas tran sample_12_cout find v(cout) at=129.5n
.meas tran sample_12_sum find v(sum) at=129.5n
.meas tran errors param='(abs(sample_0_cout)>0.1*vdd)+(abs(sample_0_sum)>0.1*vdd)+(abs(sample_1_cout)>0.1*vdd)+(abs(sample_1_sum-vdd)>0.1*vdd)+
+ (abs(sample_2_cout)>0.1*vdd)+(abs(sample_2_sum)>0.1*vdd)+(abs(sample_3_cout)>0.1*vdd)+(abs(sample_3_sum-vdd)>0.1*vdd)+
+ (abs(sample_4_cout)>0.1*vdd)+(abs(sample_4_sum)>0.1*vdd)+(abs(sample_5_cout-vdd)>0.1*vdd)+(abs(sample_5_sum)>0.1*vdd)+
+ (abs(sample_6_cout)>0.1*vdd)+(abs(sample_6_sum-vdd)>0.1*vdd)+(abs(sample_7_cout)>0.1*vdd)+(abs(sample_7_sum-vdd)>0.1*vdd)+
+ (abs(sample_8_cout)>0.1*vdd)+(abs(sample_8_sum-vdd)>0.1*vdd)+(abs(sample_9_cout-vdd)>0.1*vdd)+(abs(sample_9_sum)>0.1*vdd)+
+ (abs(sample_10_cout)>0.1*vdd)+(abs(sample_10_sum-vdd)>0.1*vdd)+(abs(sample_11_cout-vdd)>0.1*vdd)+(abs(sample_11_sum)>0.1*vdd)+
+ (abs(sample_12_cout)>0.1*vdd)+(abs(sample_12_sum)>0.1*vdd)'
* delays
.meas tran delay_1_sum trig v(b) val={vdd/2} td=10n cross=1 targ v(sum) val={vdd/2} td=10n rise=1
.meas tran delay_2_sum trig v(b) val={vdd/2} td=20n cross=1 targ v(sum) val={vdd/2} td=20n fall=1
.meas tran delay_3_sum trig v(a) val={vdd/2} td=30n cross=1 targ v(sum) val={vdd/2} td=30n rise=1
.meas tran delay_4_sum trig v(a) val={vdd/2} td=40n cross=1 targ v(sum) val={vdd/2} td=40n fall=1
.meas tran delay_5_cout trig v(a) val={vdd/2} td=50n cross=1 targ v(cout) val={vdd/2} td=50n rise=1
.meas tran delay_6_cout trig v(a) val={vdd/2} td=60n cross=1 targ v(cout) val={vdd/2} td=60n fall=1
.meas tran delay_6_sum trig v(a) val={vdd/2} td=60n cross=1 targ v(sum) val={vdd/2} td=60n rise=1
.meas tran delay_9_cout trig v(a) val={vdd/2} td=90n cross=1 targ v(cout) val={vdd/2} td=90n rise=1
.meas tran delay_9_sum trig v(a) val={vdd/2} td=90n cross=1 targ v(sum) val={vdd/2} td=90n fall=1
.meas tran delay_10_cout trig v(b) val={vdd/2} td=100n cross=1 targ v(cout) val={vdd/2} td=100n fall=1
.meas tran delay_10_sum trig v(b) val={vdd/2} td=100n cross=1 targ v(sum) val={vdd/2} td=100n rise=1
.meas tran delay_11_cout trig v(b) val={vdd/2} td=110n cross=1 targ v(cout) val={vdd/2} td=110n rise=1
.meas tran delay_11_sum trig v(b) val={vdd/2} td=110n cross=1 targ v(sum) val={vdd/2} td=110n fall=1
.meas tran delay_12_cout trig v(a) val={vdd/2} td=120n cross=1 targ v(cout) val={vdd/2} td=120n fall=1
.meas tran delay_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(max(delay_1_sum,
+ delay_2_sum),
+ delay_3_sum),
+ delay_4_sum),
+ delay_5_cout),
+ delay_6_cout),
+ delay_6_sum),
+ delay_9_cout),
+ delay_9_sum),
+ delay_10_cout),
+ delay_10_sum),
+ delay_11_cout),
+ delay_11_sum),
+ delay_12_cout)
+ + 0*(delay_1_sum+delay_2_sum+delay_3_sum+delay_4_sum+delay_5_cout+delay_6_cout+
+ delay_6_sum+delay_9_cout+delay_9_sum+delay_10_cout+delay_10_sum+delay_11_cout+
+ delay_11_sum+delay_12_cout)'
* power
.meas tran supply_a avg i(vvpwr) from=10n to=130n
.meas tran input_a_w avg par('-v(a)*i(va)') from=10n to=130n
.meas tran input_b_w avg par('-v(b)*i(vb)') from=10n to=130n
.meas tran power_uw param='-1e6*vdd*supply_a'
.meas tran power_in_uw param='1e6*(input_a_w+input_b_w)'
.meas tran power_all_uw param='power_uw+power_in_uw'
.meas tran pdp_fj param='1e-3*delay_ps*power_uw'
.end
