function_fa_hyb_1: sulk_fa_hyb_1 through every transition of its 8 vectors (made by tclsh benches/function.tcl)
* walk 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
.option chgtol=1e-15 trtol=3
vvpwr vpwr 0 {vdd}
va a 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd}
+ 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd}
+ 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 260n {vdd}
+ 260.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd}
+ 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 560n {vdd}
+ 560.1n 0)
vb b 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd}
+ 180.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 290n {vdd}
+ 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 440n {vdd}
+ 440.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 490n 0 490.1n {vdd} 500n {vdd}
+ 500.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0 530n 0 530.1n {vdd} 560n {vdd}
+ 560.1n 0)
vcin cin 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 230n {vdd}
+ 230.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 350n 0 350.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 440n {vdd}
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 490n 0 490.1n {vdd} 510n {vdd}
+ 510.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0)
xdut a b cin 0 0 vpwr vpwr cout sum sulk_fa_hyb_1
ccout cout 0 {cload}
csum sum 0 {cload}
.tran 10p 570n 0 1n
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
.meas tran sample_13_cout find v(cout) at=139.5n
.meas tran sample_13_sum find v(sum) at=139.5n
.meas tran sample_14_cout find v(cout) at=149.5n
.meas tran sample_14_sum find v(sum) at=149.5n
.meas tran sample_15_cout find v(cout) at=159.5n
.meas tran sample_15_sum find v(sum) at=159.5n
.meas tran sample_16_cout find v(cout) at=169.5n
.meas tran sample_16_sum find v(sum) at=169.5n
.meas tran sample_17_cout find v(cout) at=179.5n
.meas tran sample_17_sum find v(sum) at=179.5n
.meas tran sample_18_cout find v(cout) at=189.5n
.meas tran sample_18_sum find v(sum) at=189.5n
.meas tran sample_19_cout find v(cout) at=199.5n
.meas tran sample_19_sum find v(sum) at=199.5n
.meas tran sample_20_cout find v(cout) at=209.5n
.meas tran sample_20_sum find v(sum) at=209.5n
.meas tran sample_21_cout find v(cout) at=219.5n
.meas tran sample_21_sum find v(sum) at=219.5n
.meas tran sample_22_cout find v(cout) at=229.5n
.meas tran sample_22_sum find v(sum) at=229.5n
.meas tran sample_23_cout find v(cout) at=239.5n
.meas tran sample_23_sum find v(sum) at=239.5n
.meas tran sample_24_cout find v(cout) at=249.5n
.meas tran sample_24_sum find v(sum) at=249.5n
.meas tran sample_25_cout find v(cout) at=259.5n
.meas tran sample_25_sum find v(sum) at=259.5n
.meas tran sample_26_cout find v(cout) at=269.5n
.meas tran sample_26_sum find v(sum) at=269.5n
.meas tran sample_27_cout find v(cout) at=279.5n
.meas tran sample_27_sum find v(sum) at=279.5n
.meas tran sample_28_cout find v(cout) at=289.5n
.meas tran sample_28_sum find v(sum) at=289.5n
.meas tran sample_29_cout find v(cout) at=299.5n
.meas tran sample_29_sum find v(sum) at=299.5n
.meas tran sample_30_cout find v(cout) at=309.5n
.meas tran sample_30_sum find v(sum) at=309.5n
.meas tran sample_31_cout find v(cout) at=319.5n
.meas tran sample_31_sum find v(sum) at=319.5n
.meas tran sample_32_cout find v(cout) at=329.5n
.meas tran sample_32_sum find v(sum) at=329.5n
.meas tran sample_33_cout find v(cout) at=339.5n
.meas tran sample_33_sum find v(sum) at=339.5n
.meas tran sample_34_cout find v(cout) at=349.5n
.meas tran sample_34_sum find v(sum) at=349.5n
.meas tran sample_35_cout find v(cout) at=359.5n
.meas tran sample_35_sum find v(sum) at=359.5n
.meas tran sample_36_cout find v(cout) at=369.5n
.meas tran sample_36_sum find v(sum) at=369.5n
.meas tran sample_37_cout find v(cout) at=379.5n
.meas tran sample_37_sum find v(sum) at=379.5n
.meas tran sample_38_cout find v(cout) at=389.5n
.meas tran sample_38_sum find v(sum) at=389.5n
.meas tran sample_39_cout find v(cout) at=399.5n
.meas tran sample_39_sum find v(sum) at=399.5n
.meas tran sample_40_cout find v(cout) at=409.5n
.meas tran sample_40_sum find v(sum) at=409.5n
.meas tran sample_41_cout find v(cout) at=419.5n
.meas tran sample_41_sum find v(sum) at=419.5n
.meas tran sample_42_cout find v(cout) at=429.5n
.meas tran sample_42_sum find v(sum) at=429.5n
.meas tran sample_43_cout find v(cout) at=439.5n
.meas tran sample_43_sum find v(sum) at=439.5n
.meas tran sample_44_cout find v(cout) at=449.5n
.meas tran sample_44_sum find v(sum) at=449.5n
.meas tran sample_45_cout find v(cout) at=459.5n
.meas tran sample_45_sum find v(sum) at=459.5n
.meas tran sample_46_cout find v(cout) at=469.5n
.meas tran sample_46_sum find v(sum) at=469.5n
.meas tran sample_47_cout find v(cout) at=479.5n
.meas tran sample_47_sum find v(sum) at=479.5n
.meas tran sample_48_cout find v(cout) at=489.5n
.meas tran sample_48_sum find v(sum) at=489.5n
.meas tran sample_49_cout find v(cout) at=499.5n
.meas tran sample_49_sum find v(sum) at=499.5n
.meas tran sample_50_cout find v(cout) at=509.5n
.meas tran sample_50_sum find v(sum) at=509.5n
.meas tran sample_51_cout find v(cout) at=519.5n
.meas tran sample_51_sum find v(sum) at=519.5n
.meas tran sample_52_cout find v(cout) at=529.5n
.meas tran sample_52_sum find v(sum) at=529.5n
.meas tran sample_53_cout find v(cout) at=539.5n
.meas tran sample_53_sum find v(sum) at=539.5n
.meas tran sample_54_cout find v(cout) at=549.5n
.meas tran sample_54_sum find v(sum) at=549.5n
.meas tran sample_55_cout find v(cout) at=559.5n
.meas tran sample_55_sum find v(sum) at=559.5n
.meas tran sample_56_cout find v(cout) at=569.5n
.meas tran sample_56_sum find v(sum) at=569.5n
.meas tran errors param='(abs(sample_0_cout)>0.1*vdd)+(abs(sample_0_sum)>0.1*vdd)+(abs(sample_1_cout)>0.1*vdd)+(abs(sample_1_sum-vdd)>0.1*vdd)+
+ (abs(sample_2_cout)>0.1*vdd)+(abs(sample_2_sum)>0.1*vdd)+(abs(sample_3_cout)>0.1*vdd)+(abs(sample_3_sum-vdd)>0.1*vdd)+
+ (abs(sample_4_cout)>0.1*vdd)+(abs(sample_4_sum)>0.1*vdd)+(abs(sample_5_cout-vdd)>0.1*vdd)+(abs(sample_5_sum)>0.1*vdd)+
+ (abs(sample_6_cout)>0.1*vdd)+(abs(sample_6_sum)>0.1*vdd)+(abs(sample_7_cout)>0.1*vdd)+(abs(sample_7_sum-vdd)>0.1*vdd)+
+ (abs(sample_8_cout)>0.1*vdd)+(abs(sample_8_sum)>0.1*vdd)+(abs(sample_9_cout-vdd)>0.1*vdd)+(abs(sample_9_sum)>0.1*vdd)+
+ (abs(sample_10_cout)>0.1*vdd)+(abs(sample_10_sum)>0.1*vdd)+(abs(sample_11_cout-vdd)>0.1*vdd)+(abs(sample_11_sum)>0.1*vdd)+
+ (abs(sample_12_cout)>0.1*vdd)+(abs(sample_12_sum)>0.1*vdd)+(abs(sample_13_cout-vdd)>0.1*vdd)+(abs(sample_13_sum-vdd)>0.1*vdd)+
+ (abs(sample_14_cout)>0.1*vdd)+(abs(sample_14_sum-vdd)>0.1*vdd)+(abs(sample_15_cout)>0.1*vdd)+(abs(sample_15_sum-vdd)>0.1*vdd)+
+ (abs(sample_16_cout)>0.1*vdd)+(abs(sample_16_sum-vdd)>0.1*vdd)+(abs(sample_17_cout-vdd)>0.1*vdd)+(abs(sample_17_sum)>0.1*vdd)+
+ (abs(sample_18_cout)>0.1*vdd)+(abs(sample_18_sum-vdd)>0.1*vdd)+(abs(sample_19_cout)>0.1*vdd)+(abs(sample_19_sum-vdd)>0.1*vdd)+
+ (abs(sample_20_cout)>0.1*vdd)+(abs(sample_20_sum-vdd)>0.1*vdd)+(abs(sample_21_cout-vdd)>0.1*vdd)+(abs(sample_21_sum)>0.1*vdd)+
+ (abs(sample_22_cout)>0.1*vdd)+(abs(sample_22_sum-vdd)>0.1*vdd)+(abs(sample_23_cout-vdd)>0.1*vdd)+(abs(sample_23_sum)>0.1*vdd)+
+ (abs(sample_24_cout)>0.1*vdd)+(abs(sample_24_sum-vdd)>0.1*vdd)+(abs(sample_25_cout-vdd)>0.1*vdd)+(abs(sample_25_sum-vdd)>0.1*vdd)+
+ (abs(sample_26_cout)>0.1*vdd)+(abs(sample_26_sum-vdd)>0.1*vdd)+(abs(sample_27_cout-vdd)>0.1*vdd)+(abs(sample_27_sum)>0.1*vdd)+
+ (abs(sample_28_cout)>0.1*vdd)+(abs(sample_28_sum-vdd)>0.1*vdd)+(abs(sample_29_cout)>0.1*vdd)+(abs(sample_29_sum-vdd)>0.1*vdd)+
+ (abs(sample_30_cout)>0.1*vdd)+(abs(sample_30_sum-vdd)>0.1*vdd)+(abs(sample_31_cout-vdd)>0.1*vdd)+(abs(sample_31_sum)>0.1*vdd)+
+ (abs(sample_32_cout)>0.1*vdd)+(abs(sample_32_sum-vdd)>0.1*vdd)+(abs(sample_33_cout-vdd)>0.1*vdd)+(abs(sample_33_sum)>0.1*vdd)+
+ (abs(sample_34_cout)>0.1*vdd)+(abs(sample_34_sum-vdd)>0.1*vdd)+(abs(sample_35_cout-vdd)>0.1*vdd)+(abs(sample_35_sum-vdd)>0.1*vdd)+
+ (abs(sample_36_cout-vdd)>0.1*vdd)+(abs(sample_36_sum)>0.1*vdd)+(abs(sample_37_cout)>0.1*vdd)+(abs(sample_37_sum-vdd)>0.1*vdd)+
+ (abs(sample_38_cout-vdd)>0.1*vdd)+(abs(sample_38_sum)>0.1*vdd)+(abs(sample_39_cout-vdd)>0.1*vdd)+(abs(sample_39_sum)>0.1*vdd)+
+ (abs(sample_40_cout-vdd)>0.1*vdd)+(abs(sample_40_sum)>0.1*vdd)+(abs(sample_41_cout-vdd)>0.1*vdd)+(abs(sample_41_sum)>0.1*vdd)+
+ (abs(sample_42_cout-vdd)>0.1*vdd)+(abs(sample_42_sum)>0.1*vdd)+(abs(sample_43_cout-vdd)>0.1*vdd)+(abs(sample_43_sum-vdd)>0.1*vdd)+
+ (abs(sample_44_cout)>0.1*vdd)+(abs(sample_44_sum-vdd)>0.1*vdd)+(abs(sample_45_cout-vdd)>0.1*vdd)+(abs(sample_45_sum)>0.1*vdd)+
+ (abs(sample_46_cout)>0.1*vdd)+(abs(sample_46_sum-vdd)>0.1*vdd)+(abs(sample_47_cout-vdd)>0.1*vdd)+(abs(sample_47_sum)>0.1*vdd)+
+ (abs(sample_48_cout)>0.1*vdd)+(abs(sample_48_sum-vdd)>0.1*vdd)+(abs(sample_49_cout-vdd)>0.1*vdd)+(abs(sample_49_sum-vdd)>0.1*vdd)+
+ (abs(sample_50_cout-vdd)>0.1*vdd)+(abs(sample_50_sum)>0.1*vdd)+(abs(sample_51_cout-vdd)>0.1*vdd)+(abs(sample_51_sum)>0.1*vdd)+
+ (abs(sample_52_cout-vdd)>0.1*vdd)+(abs(sample_52_sum)>0.1*vdd)+(abs(sample_53_cout-vdd)>0.1*vdd)+(abs(sample_53_sum-vdd)>0.1*vdd)+
+ (abs(sample_54_cout-vdd)>0.1*vdd)+(abs(sample_54_sum)>0.1*vdd)+(abs(sample_55_cout-vdd)>0.1*vdd)+(abs(sample_55_sum-vdd)>0.1*vdd)+
+ (abs(sample_56_cout)>0.1*vdd)+(abs(sample_56_sum)>0.1*vdd)'
* delays
.meas tran delay_1_sum trig v(cin) val={vdd/2} td=10n cross=1 targ v(sum) val={vdd/2} td=10n rise=1
.meas tran delay_2_sum trig v(cin) val={vdd/2} td=20n cross=1 targ v(sum) val={vdd/2} td=20n fall=1
.meas tran delay_3_sum trig v(b) val={vdd/2} td=30n cross=1 targ v(sum) val={vdd/2} td=30n rise=1
.meas tran delay_4_sum trig v(b) val={vdd/2} td=40n cross=1 targ v(sum) val={vdd/2} td=40n fall=1
.meas tran delay_5_cout trig v(b) val={vdd/2} td=50n cross=1 targ v(cout) val={vdd/2} td=50n rise=1
.meas tran delay_6_cout trig v(b) val={vdd/2} td=60n cross=1 targ v(cout) val={vdd/2} td=60n fall=1
.meas tran delay_7_sum trig v(a) val={vdd/2} td=70n cross=1 targ v(sum) val={vdd/2} td=70n rise=1
.meas tran delay_8_sum trig v(a) val={vdd/2} td=80n cross=1 targ v(sum) val={vdd/2} td=80n fall=1
.meas tran delay_9_cout trig v(a) val={vdd/2} td=90n cross=1 targ v(cout) val={vdd/2} td=90n rise=1
.meas tran delay_10_cout trig v(a) val={vdd/2} td=100n cross=1 targ v(cout) val={vdd/2} td=100n fall=1
.meas tran delay_11_cout trig v(a) val={vdd/2} td=110n cross=1 targ v(cout) val={vdd/2} td=110n rise=1
.meas tran delay_12_cout trig v(a) val={vdd/2} td=120n cross=1 targ v(cout) val={vdd/2} td=120n fall=1
.meas tran delay_13_cout trig v(a) val={vdd/2} td=130n cross=1 targ v(cout) val={vdd/2} td=130n rise=1
.meas tran delay_13_sum trig v(a) val={vdd/2} td=130n cross=1 targ v(sum) val={vdd/2} td=130n rise=1
.meas tran delay_14_cout trig v(a) val={vdd/2} td=140n cross=1 targ v(cout) val={vdd/2} td=140n fall=1
.meas tran delay_17_cout trig v(b) val={vdd/2} td=170n cross=1 targ v(cout) val={vdd/2} td=170n rise=1
.meas tran delay_17_sum trig v(b) val={vdd/2} td=170n cross=1 targ v(sum) val={vdd/2} td=170n fall=1
.meas tran delay_18_cout trig v(b) val={vdd/2} td=180n cross=1 targ v(cout) val={vdd/2} td=180n fall=1
.meas tran delay_18_sum trig v(b) val={vdd/2} td=180n cross=1 targ v(sum) val={vdd/2} td=180n rise=1
.meas tran delay_21_cout trig v(a) val={vdd/2} td=210n cross=1 targ v(cout) val={vdd/2} td=210n rise=1
.meas tran delay_21_sum trig v(a) val={vdd/2} td=210n cross=1 targ v(sum) val={vdd/2} td=210n fall=1
.meas tran delay_22_cout trig v(a) val={vdd/2} td=220n cross=1 targ v(cout) val={vdd/2} td=220n fall=1
.meas tran delay_22_sum trig v(a) val={vdd/2} td=220n cross=1 targ v(sum) val={vdd/2} td=220n rise=1
.meas tran delay_23_cout trig v(a) val={vdd/2} td=230n cross=1 targ v(cout) val={vdd/2} td=230n rise=1
.meas tran delay_23_sum trig v(a) val={vdd/2} td=230n cross=1 targ v(sum) val={vdd/2} td=230n fall=1
.meas tran delay_24_cout trig v(a) val={vdd/2} td=240n cross=1 targ v(cout) val={vdd/2} td=240n fall=1
.meas tran delay_24_sum trig v(a) val={vdd/2} td=240n cross=1 targ v(sum) val={vdd/2} td=240n rise=1
.meas tran delay_25_cout trig v(a) val={vdd/2} td=250n cross=1 targ v(cout) val={vdd/2} td=250n rise=1
.meas tran delay_26_cout trig v(a) val={vdd/2} td=260n cross=1 targ v(cout) val={vdd/2} td=260n fall=1
.meas tran delay_27_cout trig v(cin) val={vdd/2} td=270n cross=1 targ v(cout) val={vdd/2} td=270n rise=1
.meas tran delay_27_sum trig v(cin) val={vdd/2} td=270n cross=1 targ v(sum) val={vdd/2} td=270n fall=1
.meas tran delay_28_cout trig v(cin) val={vdd/2} td=280n cross=1 targ v(cout) val={vdd/2} td=280n fall=1
.meas tran delay_28_sum trig v(cin) val={vdd/2} td=280n cross=1 targ v(sum) val={vdd/2} td=280n rise=1
.meas tran delay_31_cout trig v(a) val={vdd/2} td=310n cross=1 targ v(cout) val={vdd/2} td=310n rise=1
.meas tran delay_31_sum trig v(a) val={vdd/2} td=310n cross=1 targ v(sum) val={vdd/2} td=310n fall=1
.meas tran delay_32_cout trig v(a) val={vdd/2} td=320n cross=1 targ v(cout) val={vdd/2} td=320n fall=1
.meas tran delay_32_sum trig v(a) val={vdd/2} td=320n cross=1 targ v(sum) val={vdd/2} td=320n rise=1
.meas tran delay_33_cout trig v(a) val={vdd/2} td=330n cross=1 targ v(cout) val={vdd/2} td=330n rise=1
.meas tran delay_33_sum trig v(a) val={vdd/2} td=330n cross=1 targ v(sum) val={vdd/2} td=330n fall=1
.meas tran delay_34_cout trig v(a) val={vdd/2} td=340n cross=1 targ v(cout) val={vdd/2} td=340n fall=1
.meas tran delay_34_sum trig v(a) val={vdd/2} td=340n cross=1 targ v(sum) val={vdd/2} td=340n rise=1
.meas tran delay_35_cout trig v(a) val={vdd/2} td=350n cross=1 targ v(cout) val={vdd/2} td=350n rise=1
.meas tran delay_36_sum trig v(a) val={vdd/2} td=360n cross=1 targ v(sum) val={vdd/2} td=360n fall=1
.meas tran delay_37_cout trig v(a) val={vdd/2} td=370n cross=1 targ v(cout) val={vdd/2} td=370n fall=1
.meas tran delay_37_sum trig v(a) val={vdd/2} td=370n cross=1 targ v(sum) val={vdd/2} td=370n rise=1
.meas tran delay_38_cout trig v(a) val={vdd/2} td=380n cross=1 targ v(cout) val={vdd/2} td=380n rise=1
.meas tran delay_38_sum trig v(a) val={vdd/2} td=380n cross=1 targ v(sum) val={vdd/2} td=380n fall=1
.meas tran delay_43_sum trig v(a) val={vdd/2} td=430n cross=1 targ v(sum) val={vdd/2} td=430n rise=1
.meas tran delay_44_cout trig v(b) val={vdd/2} td=440n cross=1 targ v(cout) val={vdd/2} td=440n fall=1
.meas tran delay_45_cout trig v(cin) val={vdd/2} td=450n cross=1 targ v(cout) val={vdd/2} td=450n rise=1
.meas tran delay_45_sum trig v(cin) val={vdd/2} td=450n cross=1 targ v(sum) val={vdd/2} td=450n fall=1
.meas tran delay_46_cout trig v(cin) val={vdd/2} td=460n cross=1 targ v(cout) val={vdd/2} td=460n fall=1
.meas tran delay_46_sum trig v(cin) val={vdd/2} td=460n cross=1 targ v(sum) val={vdd/2} td=460n rise=1
.meas tran delay_47_cout trig v(b) val={vdd/2} td=470n cross=1 targ v(cout) val={vdd/2} td=470n rise=1
.meas tran delay_47_sum trig v(b) val={vdd/2} td=470n cross=1 targ v(sum) val={vdd/2} td=470n fall=1
.meas tran delay_48_cout trig v(b) val={vdd/2} td=480n cross=1 targ v(cout) val={vdd/2} td=480n fall=1
.meas tran delay_48_sum trig v(b) val={vdd/2} td=480n cross=1 targ v(sum) val={vdd/2} td=480n rise=1
.meas tran delay_49_cout trig v(b) val={vdd/2} td=490n cross=1 targ v(cout) val={vdd/2} td=490n rise=1
.meas tran delay_50_sum trig v(b) val={vdd/2} td=500n cross=1 targ v(sum) val={vdd/2} td=500n fall=1
.meas tran delay_53_sum trig v(b) val={vdd/2} td=530n cross=1 targ v(sum) val={vdd/2} td=530n rise=1
.meas tran delay_54_sum trig v(cin) val={vdd/2} td=540n cross=1 targ v(sum) val={vdd/2} td=540n fall=1
.meas tran delay_55_sum trig v(cin) val={vdd/2} td=550n cross=1 targ v(sum) val={vdd/2} td=550n rise=1
.meas tran delay_56_cout trig v(a) val={vdd/2} td=560n cross=1 targ v(cout) val={vdd/2} td=560n fall=1
.meas tran delay_56_sum trig v(a) val={vdd/2} td=560n cross=1 targ v(sum) val={vdd/2} td=560n fall=1
.meas tran delay_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(delay_1_sum,
+ delay_2_sum),
+ delay_3_sum),
+ delay_4_sum),
+ delay_5_cout),
+ delay_6_cout),
+ delay_7_sum),
+ delay_8_sum),
+ delay_9_cout),
+ delay_10_cout),
+ delay_11_cout),
+ delay_12_cout),
+ delay_13_cout),
+ delay_13_sum),
+ delay_14_cout),
+ delay_17_cout),
+ delay_17_sum),
+ delay_18_cout),
+ delay_18_sum),
+ delay_21_cout),
+ delay_21_sum),
+ delay_22_cout),
+ delay_22_sum),
+ delay_23_cout),
+ delay_23_sum),
+ delay_24_cout),
+ delay_24_sum),
+ delay_25_cout),
+ delay_26_cout),
+ delay_27_cout),
+ delay_27_sum),
+ delay_28_cout),
+ delay_28_sum),
+ delay_31_cout),
+ delay_31_sum),
+ delay_32_cout),
+ delay_32_sum),
+ delay_33_cout),
+ delay_33_sum),
+ delay_34_cout),
+ delay_34_sum),
+ delay_35_cout),
+ delay_36_sum),
+ delay_37_cout),
+ delay_37_sum),
+ delay_38_cout),
+ delay_38_sum),
+ delay_43_sum),
+ delay_44_cout),
+ delay_45_cout),
+ delay_45_sum),
+ delay_46_cout),
+ delay_46_sum),
+ delay_47_cout),
+ delay_47_sum),
+ delay_48_cout),
+ delay_48_sum),
+ delay_49_cout),
+ delay_50_sum),
+ delay_53_sum),
+ delay_54_sum),
+ delay_55_sum),
+ delay_56_cout),
+ delay_56_sum)
+ + 0*(delay_1_sum+delay_2_sum+delay_3_sum+delay_4_sum+delay_5_cout+delay_6_cout+
+ delay_7_sum+delay_8_sum+delay_9_cout+delay_10_cout+delay_11_cout+delay_12_cout+
+ delay_13_cout+delay_13_sum+delay_14_cout+delay_17_cout+delay_17_sum+delay_18_cout+
+ delay_18_sum+delay_21_cout+delay_21_sum+delay_22_cout+delay_22_sum+delay_23_cout+
+ delay_23_sum+delay_24_cout+delay_24_sum+delay_25_cout+delay_26_cout+delay_27_cout+
+ delay_27_sum+delay_28_cout+delay_28_sum+delay_31_cout+delay_31_sum+delay_32_cout+
+ delay_32_sum+delay_33_cout+delay_33_sum+delay_34_cout+delay_34_sum+delay_35_cout+
+ delay_36_sum+delay_37_cout+delay_37_sum+delay_38_cout+delay_38_sum+delay_43_sum+
+ delay_44_cout+delay_45_cout+delay_45_sum+delay_46_cout+delay_46_sum+delay_47_cout+
+ delay_47_sum+delay_48_cout+delay_48_sum+delay_49_cout+delay_50_sum+delay_53_sum+
+ delay_54_sum+delay_55_sum+delay_56_cout+delay_56_sum)'
* power
.meas tran supply_a avg i(vvpwr) from=10n to=570n
.meas tran input_a_w avg par('-v(a)*i(va)') from=10n to=570n
.meas tran input_b_w avg par('-v(b)*i(vb)') from=10n to=570n
.meas tran input_cin_w avg par('-v(cin)*i(vcin)') from=10n to=570n
.meas tran power_uw param='-1e6*vdd*supply_a'
.meas tran power_in_uw param='1e6*(input_a_w+input_b_w+input_cin_w)'
.meas tran power_all_uw param='power_uw+power_in_uw'
.meas tran pdp_fj param='1e-3*delay_ps*power_uw'
.end
