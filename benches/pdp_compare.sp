pdp_compare: sulk_fa_hlm4_1 and sulk_fa_hyb_1 on one walk (made by tclsh benches/function.tcl)
* walk 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
.option chgtol=1e-15 trtol=3
vhlm4_vpwr hlm4_vpwr 0 {vdd}
vhlm4_a hlm4_a 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd}
+ 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd}
+ 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 260n {vdd}
+ 260.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd}
+ 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 560n {vdd}
+ 560.1n 0)
vhlm4_b hlm4_b 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd}
+ 180.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 290n {vdd}
+ 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 440n {vdd}
+ 440.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 490n 0 490.1n {vdd} 500n {vdd}
+ 500.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0 530n 0 530.1n {vdd} 560n {vdd}
+ 560.1n 0)
vhlm4_cin hlm4_cin 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 230n {vdd}
+ 230.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 350n 0 350.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 440n {vdd}
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 490n 0 490.1n {vdd} 510n {vdd}
+ 510.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0)
xhlm4_dut hlm4_a hlm4_b hlm4_cin 0 0 hlm4_vpwr hlm4_vpwr hlm4_cout hlm4_sum sulk_fa_hlm4_1
chlm4_cout hlm4_cout 0 {cload}
chlm4_sum hlm4_sum 0 {cload}
vhyb_vpwr hyb_vpwr 0 {vdd}
vhyb_a hyb_a 0 pwl(0 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd}
+ 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd}
+ 220.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 260n {vdd}
+ 260.1n 0 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0 330n 0 330.1n {vdd} 340n {vdd} 340.1n 0 350n 0 350.1n {vdd} 360n {vdd}
+ 360.1n 0 370n 0 370.1n {vdd} 380n {vdd} 380.1n 0 390n 0 390.1n {vdd} 400n {vdd}
+ 400.1n 0 410n 0 410.1n {vdd} 420n {vdd} 420.1n 0 430n 0 430.1n {vdd} 560n {vdd}
+ 560.1n 0)
vhyb_b hyb_b 0 pwl(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd}
+ 180.1n 0 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0 250n 0 250.1n {vdd} 290n {vdd}
+ 290.1n 0 300n 0 300.1n {vdd} 310n {vdd} 310.1n 0 320n 0 320.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 390n {vdd} 390.1n 0 400n 0 400.1n {vdd} 440n {vdd}
+ 440.1n 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 490n 0 490.1n {vdd} 500n {vdd}
+ 500.1n 0 510n 0 510.1n {vdd} 520n {vdd} 520.1n 0 530n 0 530.1n {vdd} 560n {vdd}
+ 560.1n 0)
vhyb_cin hyb_cin 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 60n {vdd}
+ 60.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 130n 0 130.1n {vdd} 150n {vdd}
+ 150.1n 0 160n 0 160.1n {vdd} 190n {vdd} 190.1n 0 200n 0 200.1n {vdd} 230n {vdd}
+ 230.1n 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 280n {vdd}
+ 280.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0 350n 0 350.1n {vdd} 370n {vdd}
+ 370.1n 0 380n 0 380.1n {vdd} 410n {vdd} 410.1n 0 420n 0 420.1n {vdd} 440n {vdd}
+ 440.1n 0 450n 0 450.1n {vdd} 460n {vdd} 460.1n 0 490n 0 490.1n {vdd} 510n {vdd}
+ 510.1n 0 520n 0 520.1n {vdd} 540n {vdd} 540.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0)
xhyb_dut hyb_a hyb_b hyb_cin 0 0 hyb_vpwr hyb_vpwr hyb_cout hyb_sum sulk_fa_hyb_1
chyb_cout hyb_cout 0 {cload}
chyb_sum hyb_sum 0 {cload}
.tran 10p 570n 0 1n
* samples
.meas tran hlm4_sample_0_cout find v(hlm4_cout) at=9.5n
.meas tran hlm4_sample_0_sum find v(hlm4_sum) at=9.5n
.meas tran hlm4_sample_1_cout find v(hlm4_cout) at=19.5n
.meas tran hlm4_sample_1_sum find v(hlm4_sum) at=19.5n
.meas tran hlm4_sample_2_cout find v(hlm4_cout) at=29.5n
.meas tran hlm4_sample_2_sum find v(hlm4_sum) at=29.5n
.meas tran hlm4_sample_3_cout find v(hlm4_cout) at=39.5n
.meas tran hlm4_sample_3_sum find v(hlm4_sum) at=39.5n
.meas tran hlm4_sample_4_cout find v(hlm4_cout) at=49.5n
.meas tran hlm4_sample_4_sum find v(hlm4_sum) at=49.5n
.meas tran hlm4_sample_5_cout find v(hlm4_cout) at=59.5n
.meas tran hlm4_sample_5_sum find v(hlm4_sum) at=59.5n
.meas tran hlm4_sample_6_cout find v(hlm4_cout) at=69.5n
.meas tran hlm4_sample_6_sum find v(hlm4_sum) at=69.5n
.meas tran hlm4_sample_7_cout find v(hlm4_cout) at=79.5n
.meas tran hlm4_sample_7_sum find v(hlm4_sum) at=79.5n
.meas tran hlm4_sample_8_cout find v(hlm4_cout) at=89.5n
.meas tran hlm4_sample_8_sum find v(hlm4_sum) at=89.5n
.meas tran hlm4_sample_9_cout find v(hlm4_cout) at=99.5n
.meas tran hlm4_sample_9_sum find v(hlm4_sum) at=99.5n
.meas tran hlm4_sample_10_cout find v(hlm4_cout) at=109.5n
.meas tran hlm4_sample_10_sum find v(hlm4_sum) at=109.5n
.meas tran hlm4_sample_11_cout find v(hlm4_cout) at=119.5n
.meas tran hlm4_sample_11_sum find v(hlm4_sum) at=119.5n
.meas tran hlm4_sample_12_cout find v(hlm4_cout) at=129.5n
.meas tran hlm4_sample_12_sum find v(hlm4_sum) at=129.5n
.meas tran hlm4_sample_13_cout find v(hlm4_cout) at=139.5n
.meas tran hlm4_sample_13_sum find v(hlm4_sum) at=139.5n
.meas tran hlm4_sample_14_cout find v(hlm4_cout) at=149.5n
.meas tran hlm4_sample_14_sum find v(hlm4_sum) at=149.5n
.meas tran hlm4_sample_15_cout find v(hlm4_cout) at=159.5n
.meas tran hlm4_sample_15_sum find v(hlm4_sum) at=159.5n
.meas tran hlm4_sample_16_cout find v(hlm4_cout) at=169.5n
.meas tran hlm4_sample_16_sum find v(hlm4_sum) at=169.5n
.meas tran hlm4_sample_17_cout find v(hlm4_cout) at=179.5n
.meas tran hlm4_sample_17_sum find v(hlm4_sum) at=179.5n
.meas tran hlm4_sample_18_cout find v(hlm4_cout) at=189.5n
.meas tran hlm4_sample_18_sum find v(hlm4_sum) at=189.5n
.meas tran hlm4_sample_19_cout find v(hlm4_cout) at=199.5n
.meas tran hlm4_sample_19_sum find v(hlm4_sum) at=199.5n
.meas tran hlm4_sample_20_cout find v(hlm4_cout) at=209.5n
.meas tran hlm4_sample_20_sum find v(hlm4_sum) at=209.5n
.meas tran hlm4_sample_21_cout find v(hlm4_cout) at=219.5n
.meas tran hlm4_sample_21_sum find v(hlm4_sum) at=219.5n
.meas tran hlm4_sample_22_cout find v(hlm4_cout) at=229.5n
.meas tran hlm4_sample_22_sum find v(hlm4_sum) at=229.5n
.meas tran hlm4_sample_23_cout find v(hlm4_cout) at=239.5n
.meas tran hlm4_sample_23_sum find v(hlm4_sum) at=239.5n
.meas tran hlm4_sample_24_cout find v(hlm4_cout) at=249.5n
.meas tran hlm4_sample_24_sum find v(hlm4_sum) at=249.5n
.meas tran hlm4_sample_25_cout find v(hlm4_cout) at=259.5n
.meas tran hlm4_sample_25_sum find v(hlm4_sum) at=259.5n
.meas tran hlm4_sample_26_cout find v(hlm4_cout) at=269.5n
.meas tran hlm4_sample_26_sum find v(hlm4_sum) at=269.5n
.meas tran hlm4_sample_27_cout find v(hlm4_cout) at=279.5n
.meas tran hlm4_sample_27_sum find v(hlm4_sum) at=279.5n
.meas tran hlm4_sample_28_cout find v(hlm4_cout) at=289.5n
.meas tran hlm4_sample_28_sum find v(hlm4_sum) at=289.5n
.meas tran hlm4_sample_29_cout find v(hlm4_cout) at=299.5n
.meas tran hlm4_sample_29_sum find v(hlm4_sum) at=299.5n
.meas tran hlm4_sample_30_cout find v(hlm4_cout) at=309.5n
.meas tran hlm4_sample_30_sum find v(hlm4_sum) at=309.5n
.meas tran hlm4_sample_31_cout find v(hlm4_cout) at=319.5n
.meas tran hlm4_sample_31_sum find v(hlm4_sum) at=319.5n
.meas tran hlm4_sample_32_cout find v(hlm4_cout) at=329.5n
.meas tran hlm4_sample_32_sum find v(hlm4_sum) at=329.5n
.meas tran hlm4_sample_33_cout find v(hlm4_cout) at=339.5n
.meas tran hlm4_sample_33_sum find v(hlm4_sum) at=339.5n
.meas tran hlm4_sample_34_cout find v(hlm4_cout) at=349.5n
.meas tran hlm4_sample_34_sum find v(hlm4_sum) at=349.5n
.meas tran hlm4_sample_35_cout find v(hlm4_cout) at=359.5n
.meas tran hlm4_sample_35_sum find v(hlm4_sum) at=359.5n
.meas tran hlm4_sample_36_cout find v(hlm4_cout) at=369.5n
.meas tran hlm4_sample_36_sum find v(hlm4_sum) at=369.5n
.meas tran hlm4_sample_37_cout find v(hlm4_cout) at=379.5n
.meas tran hlm4_sample_37_sum find v(hlm4_sum) at=379.5n
.meas tran hlm4_sample_38_cout find v(hlm4_cout) at=389.5n
.meas tran hlm4_sample_38_sum find v(hlm4_sum) at=389.5n
.meas tran hlm4_sample_39_cout find v(hlm4_cout) at=399.5n
.meas tran hlm4_sample_39_sum find v(hlm4_sum) at=399.5n
.meas tran hlm4_sample_40_cout find v(hlm4_cout) at=409.5n
.meas tran hlm4_sample_40_sum find v(hlm4_sum) at=409.5n
.meas tran hlm4_sample_41_cout find v(hlm4_cout) at=419.5n
.meas tran hlm4_sample_41_sum find v(hlm4_sum) at=419.5n
.meas tran hlm4_sample_42_cout find v(hlm4_cout) at=429.5n
.meas tran hlm4_sample_42_sum find v(hlm4_sum) at=429.5n
.meas tran hlm4_sample_43_cout find v(hlm4_cout) at=439.5n
.meas tran hlm4_sample_43_sum find v(hlm4_sum) at=439.5n
.meas tran hlm4_sample_44_cout find v(hlm4_cout) at=449.5n
.meas tran hlm4_sample_44_sum find v(hlm4_sum) at=449.5n
.meas tran hlm4_sample_45_cout find v(hlm4_cout) at=459.5n
.meas tran hlm4_sample_45_sum find v(hlm4_sum) at=459.5n
.meas tran hlm4_sample_46_cout find v(hlm4_cout) at=469.5n
.meas tran hlm4_sample_46_sum find v(hlm4_sum) at=469.5n
.meas tran hlm4_sample_47_cout find v(hlm4_cout) at=479.5n
.meas tran hlm4_sample_47_sum find v(hlm4_sum) at=479.5n
.meas tran hlm4_sample_48_cout find v(hlm4_cout) at=489.5n
.meas tran hlm4_sample_48_sum find v(hlm4_sum) at=489.5n
.meas tran hlm4_sample_49_cout find v(hlm4_cout) at=499.5n
.meas tran hlm4_sample_49_sum find v(hlm4_sum) at=499.5n
.meas tran hlm4_sample_50_cout find v(hlm4_cout) at=509.5n
.meas tran hlm4_sample_50_sum find v(hlm4_sum) at=509.5n
.meas tran hlm4_sample_51_cout find v(hlm4_cout) at=519.5n
.meas tran hlm4_sample_51_sum find v(hlm4_sum) at=519.5n
.meas tran hlm4_sample_52_cout find v(hlm4_cout) at=529.5n
.meas tran hlm4_sample_52_sum find v(hlm4_sum) at=529.5n
.meas tran hlm4_sample_53_cout find v(hlm4_cout) at=539.5n
.meas tran hlm4_sample_53_sum find v(hlm4_sum) at=539.5n
.meas tran hlm4_sample_54_cout find v(hlm4_cout) at=549.5n
.meas tran hlm4_sample_54_sum find v(hlm4_sum) at=549.5n
.meas tran hlm4_sample_55_cout find v(hlm4_cout) at=559.5n
.meas tran hlm4_sample_55_sum find v(hlm4_sum) at=559.5n
.meas tran hlm4_sample_56_cout find v(hlm4_cout) at=569.5n
.meas tran hlm4_sample_56_sum find v(hlm4_sum) at=569.5n
.meas tran hlm4_errors param='(abs(hlm4_sample_0_cout)>0.1*vdd)+(abs(hlm4_sample_0_sum)>0.1*vdd)+(abs(hlm4_sample_1_cout)>0.1*vdd)+(abs(hlm4_sample_1_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_2_cout)>0.1*vdd)+(abs(hlm4_sample_2_sum)>0.1*vdd)+(abs(hlm4_sample_3_cout)>0.1*vdd)+(abs(hlm4_sample_3_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_4_cout)>0.1*vdd)+(abs(hlm4_sample_4_sum)>0.1*vdd)+(abs(hlm4_sample_5_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_5_sum)>0.1*vdd)+
+ (abs(hlm4_sample_6_cout)>0.1*vdd)+(abs(hlm4_sample_6_sum)>0.1*vdd)+(abs(hlm4_sample_7_cout)>0.1*vdd)+(abs(hlm4_sample_7_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_8_cout)>0.1*vdd)+(abs(hlm4_sample_8_sum)>0.1*vdd)+(abs(hlm4_sample_9_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_9_sum)>0.1*vdd)+
+ (abs(hlm4_sample_10_cout)>0.1*vdd)+(abs(hlm4_sample_10_sum)>0.1*vdd)+(abs(hlm4_sample_11_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_11_sum)>0.1*vdd)+
+ (abs(hlm4_sample_12_cout)>0.1*vdd)+(abs(hlm4_sample_12_sum)>0.1*vdd)+(abs(hlm4_sample_13_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_13_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_14_cout)>0.1*vdd)+(abs(hlm4_sample_14_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_15_cout)>0.1*vdd)+(abs(hlm4_sample_15_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_16_cout)>0.1*vdd)+(abs(hlm4_sample_16_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_17_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_17_sum)>0.1*vdd)+
+ (abs(hlm4_sample_18_cout)>0.1*vdd)+(abs(hlm4_sample_18_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_19_cout)>0.1*vdd)+(abs(hlm4_sample_19_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_20_cout)>0.1*vdd)+(abs(hlm4_sample_20_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_21_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_21_sum)>0.1*vdd)+
+ (abs(hlm4_sample_22_cout)>0.1*vdd)+(abs(hlm4_sample_22_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_23_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_23_sum)>0.1*vdd)+
+ (abs(hlm4_sample_24_cout)>0.1*vdd)+(abs(hlm4_sample_24_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_25_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_25_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_26_cout)>0.1*vdd)+(abs(hlm4_sample_26_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_27_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_27_sum)>0.1*vdd)+
+ (abs(hlm4_sample_28_cout)>0.1*vdd)+(abs(hlm4_sample_28_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_29_cout)>0.1*vdd)+(abs(hlm4_sample_29_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_30_cout)>0.1*vdd)+(abs(hlm4_sample_30_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_31_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_31_sum)>0.1*vdd)+
+ (abs(hlm4_sample_32_cout)>0.1*vdd)+(abs(hlm4_sample_32_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_33_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_33_sum)>0.1*vdd)+
+ (abs(hlm4_sample_34_cout)>0.1*vdd)+(abs(hlm4_sample_34_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_35_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_35_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_36_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_36_sum)>0.1*vdd)+(abs(hlm4_sample_37_cout)>0.1*vdd)+(abs(hlm4_sample_37_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_38_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_38_sum)>0.1*vdd)+(abs(hlm4_sample_39_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_39_sum)>0.1*vdd)+
+ (abs(hlm4_sample_40_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_40_sum)>0.1*vdd)+(abs(hlm4_sample_41_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_41_sum)>0.1*vdd)+
+ (abs(hlm4_sample_42_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_42_sum)>0.1*vdd)+(abs(hlm4_sample_43_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_43_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_44_cout)>0.1*vdd)+(abs(hlm4_sample_44_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_45_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_45_sum)>0.1*vdd)+
+ (abs(hlm4_sample_46_cout)>0.1*vdd)+(abs(hlm4_sample_46_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_47_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_47_sum)>0.1*vdd)+
+ (abs(hlm4_sample_48_cout)>0.1*vdd)+(abs(hlm4_sample_48_sum-vdd)>0.1*vdd)+(abs(hlm4_sample_49_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_49_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_50_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_50_sum)>0.1*vdd)+(abs(hlm4_sample_51_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_51_sum)>0.1*vdd)+
+ (abs(hlm4_sample_52_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_52_sum)>0.1*vdd)+(abs(hlm4_sample_53_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_53_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_54_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_54_sum)>0.1*vdd)+(abs(hlm4_sample_55_cout-vdd)>0.1*vdd)+(abs(hlm4_sample_55_sum-vdd)>0.1*vdd)+
+ (abs(hlm4_sample_56_cout)>0.1*vdd)+(abs(hlm4_sample_56_sum)>0.1*vdd)'
* delays
.meas tran hlm4_delay_1_sum trig v(hlm4_cin) val={vdd/2} td=10n cross=1 targ v(hlm4_sum) val={vdd/2} td=10n rise=1
.meas tran hlm4_delay_2_sum trig v(hlm4_cin) val={vdd/2} td=20n cross=1 targ v(hlm4_sum) val={vdd/2} td=20n fall=1
.meas tran hlm4_delay_3_sum trig v(hlm4_b) val={vdd/2} td=30n cross=1 targ v(hlm4_sum) val={vdd/2} td=30n rise=1
.meas tran hlm4_delay_4_sum trig v(hlm4_b) val={vdd/2} td=40n cross=1 targ v(hlm4_sum) val={vdd/2} td=40n fall=1
.meas tran hlm4_delay_5_cout trig v(hlm4_b) val={vdd/2} td=50n cross=1 targ v(hlm4_cout) val={vdd/2} td=50n rise=1
.meas tran hlm4_delay_6_cout trig v(hlm4_b) val={vdd/2} td=60n cross=1 targ v(hlm4_cout) val={vdd/2} td=60n fall=1
.meas tran hlm4_delay_7_sum trig v(hlm4_a) val={vdd/2} td=70n cross=1 targ v(hlm4_sum) val={vdd/2} td=70n rise=1
.meas tran hlm4_delay_8_sum trig v(hlm4_a) val={vdd/2} td=80n cross=1 targ v(hlm4_sum) val={vdd/2} td=80n fall=1
.meas tran hlm4_delay_9_cout trig v(hlm4_a) val={vdd/2} td=90n cross=1 targ v(hlm4_cout) val={vdd/2} td=90n rise=1
.meas tran hlm4_delay_10_cout trig v(hlm4_a) val={vdd/2} td=100n cross=1 targ v(hlm4_cout) val={vdd/2} td=100n fall=1
.meas tran hlm4_delay_11_cout trig v(hlm4_a) val={vdd/2} td=110n cross=1 targ v(hlm4_cout) val={vdd/2} td=110n rise=1
.meas tran hlm4_delay_12_cout trig v(hlm4_a) val={vdd/2} td=120n cross=1 targ v(hlm4_cout) val={vdd/2} td=120n fall=1
.meas tran hlm4_delay_13_cout trig v(hlm4_a) val={vdd/2} td=130n cross=1 targ v(hlm4_cout) val={vdd/2} td=130n rise=1
.meas tran hlm4_delay_13_sum trig v(hlm4_a) val={vdd/2} td=130n cross=1 targ v(hlm4_sum) val={vdd/2} td=130n rise=1
.meas tran hlm4_delay_14_cout trig v(hlm4_a) val={vdd/2} td=140n cross=1 targ v(hlm4_cout) val={vdd/2} td=140n fall=1
.meas tran hlm4_delay_17_cout trig v(hlm4_b) val={vdd/2} td=170n cross=1 targ v(hlm4_cout) val={vdd/2} td=170n rise=1
.meas tran hlm4_delay_17_sum trig v(hlm4_b) val={vdd/2} td=170n cross=1 targ v(hlm4_sum) val={vdd/2} td=170n fall=1
.meas tran hlm4_delay_18_cout trig v(hlm4_b) val={vdd/2} td=180n cross=1 targ v(hlm4_cout) val={vdd/2} td=180n fall=1
.meas tran hlm4_delay_18_sum trig v(hlm4_b) val={vdd/2} td=180n cross=1 targ v(hlm4_sum) val={vdd/2} td=180n rise=1
.meas tran hlm4_delay_21_cout trig v(hlm4_a) val={vdd/2} td=210n cross=1 targ v(hlm4_cout) val={vdd/2} td=210n rise=1
.meas tran hlm4_delay_21_sum trig v(hlm4_a) val={vdd/2} td=210n cross=1 targ v(hlm4_sum) val={vdd/2} td=210n fall=1
.meas tran hlm4_delay_22_cout trig v(hlm4_a) val={vdd/2} td=220n cross=1 targ v(hlm4_cout) val={vdd/2} td=220n fall=1
.meas tran hlm4_delay_22_sum trig v(hlm4_a) val={vdd/2} td=220n cross=1 targ v(hlm4_sum) val={vdd/2} td=220n rise=1
.meas tran hlm4_delay_23_cout trig v(hlm4_a) val={vdd/2} td=230n cross=1 targ v(hlm4_cout) val={vdd/2} td=230n rise=1
.meas tran hlm4_delay_23_sum trig v(hlm4_a) val={vdd/2} td=230n cross=1 targ v(hlm4_sum) val={vdd/2} td=230n fall=1
.meas tran hlm4_delay_24_cout trig v(hlm4_a) val={vdd/2} td=240n cross=1 targ v(hlm4_cout) val={vdd/2} td=240n fall=1
.meas tran hlm4_delay_24_sum trig v(hlm4_a) val={vdd/2} td=240n cross=1 targ v(hlm4_sum) val={vdd/2} td=240n rise=1
.meas tran hlm4_delay_25_cout trig v(hlm4_a) val={vdd/2} td=250n cross=1 targ v(hlm4_cout) val={vdd/2} td=250n rise=1
.meas tran hlm4_delay_26_cout trig v(hlm4_a) val={vdd/2} td=260n cross=1 targ v(hlm4_cout) val={vdd/2} td=260n fall=1
.meas tran hlm4_delay_27_cout trig v(hlm4_cin) val={vdd/2} td=270n cross=1 targ v(hlm4_cout) val={vdd/2} td=270n rise=1
.meas tran hlm4_delay_27_sum trig v(hlm4_cin) val={vdd/2} td=270n cross=1 targ v(hlm4_sum) val={vdd/2} td=270n fall=1
.meas tran hlm4_delay_28_cout trig v(hlm4_cin) val={vdd/2} td=280n cross=1 targ v(hlm4_cout) val={vdd/2} td=280n fall=1
.meas tran hlm4_delay_28_sum trig v(hlm4_cin) val={vdd/2} td=280n cross=1 targ v(hlm4_sum) val={vdd/2} td=280n rise=1
.meas tran hlm4_delay_31_cout trig v(hlm4_a) val={vdd/2} td=310n cross=1 targ v(hlm4_cout) val={vdd/2} td=310n rise=1
.meas tran hlm4_delay_31_sum trig v(hlm4_a) val={vdd/2} td=310n cross=1 targ v(hlm4_sum) val={vdd/2} td=310n fall=1
.meas tran hlm4_delay_32_cout trig v(hlm4_a) val={vdd/2} td=320n cross=1 targ v(hlm4_cout) val={vdd/2} td=320n fall=1
.meas tran hlm4_delay_32_sum trig v(hlm4_a) val={vdd/2} td=320n cross=1 targ v(hlm4_sum) val={vdd/2} td=320n rise=1
.meas tran hlm4_delay_33_cout trig v(hlm4_a) val={vdd/2} td=330n cross=1 targ v(hlm4_cout) val={vdd/2} td=330n rise=1
.meas tran hlm4_delay_33_sum trig v(hlm4_a) val={vdd/2} td=330n cross=1 targ v(hlm4_sum) val={vdd/2} td=330n fall=1
.meas tran hlm4_delay_34_cout trig v(hlm4_a) val={vdd/2} td=340n cross=1 targ v(hlm4_cout) val={vdd/2} td=340n fall=1
.meas tran hlm4_delay_34_sum trig v(hlm4_a) val={vdd/2} td=340n cross=1 targ v(hlm4_sum) val={vdd/2} td=340n rise=1
.meas tran hlm4_delay_35_cout trig v(hlm4_a) val={vdd/2} td=350n cross=1 targ v(hlm4_cout) val={vdd/2} td=350n rise=1
.meas tran hlm4_delay_36_sum trig v(hlm4_a) val={vdd/2} td=360n cross=1 targ v(hlm4_sum) val={vdd/2} td=360n fall=1
.meas tran hlm4_delay_37_cout trig v(hlm4_a) val={vdd/2} td=370n cross=1 targ v(hlm4_cout) val={vdd/2} td=370n fall=1
.meas tran hlm4_delay_37_sum trig v(hlm4_a) val={vdd/2} td=370n cross=1 targ v(hlm4_sum) val={vdd/2} td=370n rise=1
.meas tran hlm4_delay_38_cout trig v(hlm4_a) val={vdd/2} td=380n cross=1 targ v(hlm4_cout) val={vdd/2} td=380n rise=1
.meas tran hlm4_delay_38_sum trig v(hlm4_a) val={vdd/2} td=380n cross=1 targ v(hlm4_sum) val={vdd/2} td=380n fall=1
.meas tran hlm4_delay_43_sum trig v(hlm4_a) val={vdd/2} td=430n cross=1 targ v(hlm4_sum) val={vdd/2} td=430n rise=1
.meas tran hlm4_delay_44_cout trig v(hlm4_b) val={vdd/2} td=440n cross=1 targ v(hlm4_cout) val={vdd/2} td=440n fall=1
.meas tran hlm4_delay_45_cout trig v(hlm4_cin) val={vdd/2} td=450n cross=1 targ v(hlm4_cout) val={vdd/2} td=450n rise=1
.meas tran hlm4_delay_45_sum trig v(hlm4_cin) val={vdd/2} td=450n cross=1 targ v(hlm4_sum) val={vdd/2} td=450n fall=1
.meas tran hlm4_delay_46_cout trig v(hlm4_cin) val={vdd/2} td=460n cross=1 targ v(hlm4_cout) val={vdd/2} td=460n fall=1
.meas tran hlm4_delay_46_sum trig v(hlm4_cin) val={vdd/2} td=460n cross=1 targ v(hlm4_sum) val={vdd/2} td=460n rise=1
.meas tran hlm4_delay_47_cout trig v(hlm4_b) val={vdd/2} td=470n cross=1 targ v(hlm4_cout) val={vdd/2} td=470n rise=1
.meas tran hlm4_delay_47_sum trig v(hlm4_b) val={vdd/2} td=470n cross=1 targ v(hlm4_sum) val={vdd/2} td=470n fall=1
.meas tran hlm4_delay_48_cout trig v(hlm4_b) val={vdd/2} td=480n cross=1 targ v(hlm4_cout) val={vdd/2} td=480n fall=1
.meas tran hlm4_delay_48_sum trig v(hlm4_b) val={vdd/2} td=480n cross=1 targ v(hlm4_sum) val={vdd/2} td=480n rise=1
.meas tran hlm4_delay_49_cout trig v(hlm4_b) val={vdd/2} td=490n cross=1 targ v(hlm4_cout) val={vdd/2} td=490n rise=1
.meas tran hlm4_delay_50_sum trig v(hlm4_b) val={vdd/2} td=500n cross=1 targ v(hlm4_sum) val={vdd/2} td=500n fall=1
.meas tran hlm4_delay_53_sum trig v(hlm4_b) val={vdd/2} td=530n cross=1 targ v(hlm4_sum) val={vdd/2} td=530n rise=1
.meas tran hlm4_delay_54_sum trig v(hlm4_cin) val={vdd/2} td=540n cross=1 targ v(hlm4_sum) val={vdd/2} td=540n fall=1
.meas tran hlm4_delay_55_sum trig v(hlm4_cin) val={vdd/2} td=550n cross=1 targ v(hlm4_sum) val={vdd/2} td=550n rise=1
.meas tran hlm4_delay_56_cout trig v(hlm4_a) val={vdd/2} td=560n cross=1 targ v(hlm4_cout) val={vdd/2} td=560n fall=1
.meas tran hlm4_delay_56_sum trig v(hlm4_a) val={vdd/2} td=560n cross=1 targ v(hlm4_sum) val={vdd/2} td=560n fall=1
.meas tran hlm4_delay_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(hlm4_delay_1_sum,
+ hlm4_delay_2_sum),
+ hlm4_delay_3_sum),
+ hlm4_delay_4_sum),
+ hlm4_delay_5_cout),
+ hlm4_delay_6_cout),
+ hlm4_delay_7_sum),
+ hlm4_delay_8_sum),
+ hlm4_delay_9_cout),
+ hlm4_delay_10_cout),
+ hlm4_delay_11_cout),
+ hlm4_delay_12_cout),
+ hlm4_delay_13_cout),
+ hlm4_delay_13_sum),
+ hlm4_delay_14_cout),
+ hlm4_delay_17_cout),
+ hlm4_delay_17_sum),
+ hlm4_delay_18_cout),
+ hlm4_delay_18_sum),
+ hlm4_delay_21_cout),
+ hlm4_delay_21_sum),
+ hlm4_delay_22_cout),
+ hlm4_delay_22_sum),
+ hlm4_delay_23_cout),
+ hlm4_delay_23_sum),
+ hlm4_delay_24_cout),
+ hlm4_delay_24_sum),
+ hlm4_delay_25_cout),
+ hlm4_delay_26_cout),
+ hlm4_delay_27_cout),
+ hlm4_delay_27_sum),
+ hlm4_delay_28_cout),
+ hlm4_delay_28_sum),
+ hlm4_delay_31_cout),
+ hlm4_delay_31_sum),
+ hlm4_delay_32_cout),
+ hlm4_delay_32_sum),
+ hlm4_delay_33_cout),
+ hlm4_delay_33_sum),
+ hlm4_delay_34_cout),
+ hlm4_delay_34_sum),
+ hlm4_delay_35_cout),
+ hlm4_delay_36_sum),
+ hlm4_delay_37_cout),
+ hlm4_delay_37_sum),
+ hlm4_delay_38_cout),
+ hlm4_delay_38_sum),
+ hlm4_delay_43_sum),
+ hlm4_delay_44_cout),
+ hlm4_delay_45_cout),
+ hlm4_delay_45_sum),
+ hlm4_delay_46_cout),
+ hlm4_delay_46_sum),
+ hlm4_delay_47_cout),
+ hlm4_delay_47_sum),
+ hlm4_delay_48_cout),
+ hlm4_delay_48_sum),
+ hlm4_delay_49_cout),
+ hlm4_delay_50_sum),
+ hlm4_delay_53_sum),
+ hlm4_delay_54_sum),
+ hlm4_delay_55_sum),
+ hlm4_delay_56_cout),
+ hlm4_delay_56_sum)
+ + 0*(hlm4_delay_1_sum+hlm4_delay_2_sum+hlm4_delay_3_sum+hlm4_delay_4_sum+hlm4_delay_5_cout+hlm4_delay_6_cout+
+ hlm4_delay_7_sum+hlm4_delay_8_sum+hlm4_delay_9_cout+hlm4_delay_10_cout+hlm4_delay_11_cout+hlm4_delay_12_cout+
+ hlm4_delay_13_cout+hlm4_delay_13_sum+hlm4_delay_14_cout+hlm4_delay_17_cout+hlm4_delay_17_sum+hlm4_delay_18_cout+
+ hlm4_delay_18_sum+hlm4_delay_21_cout+hlm4_delay_21_sum+hlm4_delay_22_cout+hlm4_delay_22_sum+hlm4_delay_23_cout+
+ hlm4_delay_23_sum+hlm4_delay_24_cout+hlm4_delay_24_sum+hlm4_delay_25_cout+hlm4_delay_26_cout+hlm4_delay_27_cout+
+ hlm4_delay_27_sum+hlm4_delay_28_cout+hlm4_delay_28_sum+hlm4_delay_31_cout+hlm4_delay_31_sum+hlm4_delay_32_cout+
+ hlm4_delay_32_sum+hlm4_delay_33_cout+hlm4_delay_33_sum+hlm4_delay_34_cout+hlm4_delay_34_sum+hlm4_delay_35_cout+
+ hlm4_delay_36_sum+hlm4_delay_37_cout+hlm4_delay_37_sum+hlm4_delay_38_cout+hlm4_delay_38_sum+hlm4_delay_43_sum+
+ hlm4_delay_44_cout+hlm4_delay_45_cout+hlm4_delay_45_sum+hlm4_delay_46_cout+hlm4_delay_46_sum+hlm4_delay_47_cout+
+ hlm4_delay_47_sum+hlm4_delay_48_cout+hlm4_delay_48_sum+hlm4_delay_49_cout+hlm4_delay_50_sum+hlm4_delay_53_sum+
+ hlm4_delay_54_sum+hlm4_delay_55_sum+hlm4_delay_56_cout+hlm4_delay_56_sum)'
* power
.meas tran hlm4_supply_a avg i(vhlm4_vpwr) from=10n to=570n
.meas tran hlm4_input_a_w avg par('-v(hlm4_a)*i(vhlm4_a)') from=10n to=570n
.meas tran hlm4_input_b_w avg par('-v(hlm4_b)*i(vhlm4_b)') from=10n to=570n
.meas tran hlm4_input_cin_w avg par('-v(hlm4_cin)*i(vhlm4_cin)') from=10n to=570n
.meas tran hlm4_power_uw param='-1e6*vdd*hlm4_supply_a'
.meas tran hlm4_power_in_uw param='1e6*(hlm4_input_a_w+hlm4_input_b_w+hlm4_input_cin_w)'
.meas tran hlm4_power_all_uw param='hlm4_power_uw+hlm4_power_in_uw'
.meas tran hlm4_pdp_fj param='1e-3*hlm4_delay_ps*hlm4_power_uw'
* samples
.meas tran hyb_sample_0_cout find v(hyb_cout) at=9.5n
.meas tran hyb_sample_0_sum find v(hyb_sum) at=9.5n
.meas tran hyb_sample_1_cout find v(hyb_cout) at=19.5n
.meas tran hyb_sample_1_sum find v(hyb_sum) at=19.5n
.meas tran hyb_sample_2_cout find v(hyb_cout) at=29.5n
.meas tran hyb_sample_2_sum find v(hyb_sum) at=29.5n
.meas tran hyb_sample_3_cout find v(hyb_cout) at=39.5n
.meas tran hyb_sample_3_sum find v(hyb_sum) at=39.5n
.meas tran hyb_sample_4_cout find v(hyb_cout) at=49.5n
.meas tran hyb_sample_4_sum find v(hyb_sum) at=49.5n
.meas tran hyb_sample_5_cout find v(hyb_cout) at=59.5n
.meas tran hyb_sample_5_sum find v(hyb_sum) at=59.5n
.meas tran hyb_sample_6_cout find v(hyb_cout) at=69.5n
.meas tran hyb_sample_6_sum find v(hyb_sum) at=69.5n
.meas tran hyb_sample_7_cout find v(hyb_cout) at=79.5n
.meas tran hyb_sample_7_sum find v(hyb_sum) at=79.5n
.meas tran hyb_sample_8_cout find v(hyb_cout) at=89.5n
.meas tran hyb_sample_8_sum find v(hyb_sum) at=89.5n
.meas tran hyb_sample_9_cout find v(hyb_cout) at=99.5n
.meas tran hyb_sample_9_sum find v(hyb_sum) at=99.5n
.meas tran hyb_sample_10_cout find v(hyb_cout) at=109.5n
.meas tran hyb_sample_10_sum find v(hyb_sum) at=109.5n
.meas tran hyb_sample_11_cout find v(hyb_cout) at=119.5n
.meas tran hyb_sample_11_sum find v(hyb_sum) at=119.5n
.meas tran hyb_sample_12_cout find v(hyb_cout) at=129.5n
.meas tran hyb_sample_12_sum find v(hyb_sum) at=129.5n
.meas tran hyb_sample_13_cout find v(hyb_cout) at=139.5n
.meas tran hyb_sample_13_sum find v(hyb_sum) at=139.5n
.meas tran hyb_sample_14_cout find v(hyb_cout) at=149.5n
.meas tran hyb_sample_14_sum find v(hyb_sum) at=149.5n
.meas tran hyb_sample_15_cout find v(hyb_cout) at=159.5n
.meas tran hyb_sample_15_sum find v(hyb_sum) at=159.5n
.meas tran hyb_sample_16_cout find v(hyb_cout) at=169.5n
.meas tran hyb_sample_16_sum find v(hyb_sum) at=169.5n
.meas tran hyb_sample_17_cout find v(hyb_cout) at=179.5n
.meas tran hyb_sample_17_sum find v(hyb_sum) at=179.5n
.meas tran hyb_sample_18_cout find v(hyb_cout) at=189.5n
.meas tran hyb_sample_18_sum find v(hyb_sum) at=189.5n
.meas tran hyb_sample_19_cout find v(hyb_cout) at=199.5n
.meas tran hyb_sample_19_sum find v(hyb_sum) at=199.5n
.meas tran hyb_sample_20_cout find v(hyb_cout) at=209.5n
.meas tran hyb_sample_20_sum find v(hyb_sum) at=209.5n
.meas tran hyb_sample_21_cout find v(hyb_cout) at=219.5n
.meas tran hyb_sample_21_sum find v(hyb_sum) at=219.5n
.meas tran hyb_sample_22_cout find v(hyb_cout) at=229.5n
.meas tran hyb_sample_22_sum find v(hyb_sum) at=229.5n
.meas tran hyb_sample_23_cout find v(hyb_cout) at=239.5n
.meas tran hyb_sample_23_sum find v(hyb_sum) at=239.5n
.meas tran hyb_sample_24_cout find v(hyb_cout) at=249.5n
.meas tran hyb_sample_24_sum find v(hyb_sum) at=249.5n
.meas tran hyb_sample_25_cout find v(hyb_cout) at=259.5n
.meas tran hyb_sample_25_sum find v(hyb_sum) at=259.5n
.meas tran hyb_sample_26_cout find v(hyb_cout) at=269.5n
.meas tran hyb_sample_26_sum find v(hyb_sum) at=269.5n
.meas tran hyb_sample_27_cout find v(hyb_cout) at=279.5n
.meas tran hyb_sample_27_sum find v(hyb_sum) at=279.5n
.meas tran hyb_sample_28_cout find v(hyb_cout) at=289.5n
.meas tran hyb_sample_28_sum find v(hyb_sum) at=289.5n
.meas tran hyb_sample_29_cout find v(hyb_cout) at=299.5n
.meas tran hyb_sample_29_sum find v(hyb_sum) at=299.5n
.meas tran hyb_sample_30_cout find v(hyb_cout) at=309.5n
.meas tran hyb_sample_30_sum find v(hyb_sum) at=309.5n
.meas tran hyb_sample_31_cout find v(hyb_cout) at=319.5n
.meas tran hyb_sample_31_sum find v(hyb_sum) at=319.5n
.meas tran hyb_sample_32_cout find v(hyb_cout) at=329.5n
.meas tran hyb_sample_32_sum find v(hyb_sum) at=329.5n
.meas tran hyb_sample_33_cout find v(hyb_cout) at=339.5n
.meas tran hyb_sample_33_sum find v(hyb_sum) at=339.5n
.meas tran hyb_sample_34_cout find v(hyb_cout) at=349.5n
.meas tran hyb_sample_34_sum find v(hyb_sum) at=349.5n
.meas tran hyb_sample_35_cout find v(hyb_cout) at=359.5n
.meas tran hyb_sample_35_sum find v(hyb_sum) at=359.5n
.meas tran hyb_sample_36_cout find v(hyb_cout) at=369.5n
.meas tran hyb_sample_36_sum find v(hyb_sum) at=369.5n
.meas tran hyb_sample_37_cout find v(hyb_cout) at=379.5n
.meas tran hyb_sample_37_sum find v(hyb_sum) at=379.5n
.meas tran hyb_sample_38_cout find v(hyb_cout) at=389.5n
.meas tran hyb_sample_38_sum find v(hyb_sum) at=389.5n
.meas tran hyb_sample_39_cout find v(hyb_cout) at=399.5n
.meas tran hyb_sample_39_sum find v(hyb_sum) at=399.5n
.meas tran hyb_sample_40_cout find v(hyb_cout) at=409.5n
.meas tran hyb_sample_40_sum find v(hyb_sum) at=409.5n
.meas tran hyb_sample_41_cout find v(hyb_cout) at=419.5n
.meas tran hyb_sample_41_sum find v(hyb_sum) at=419.5n
.meas tran hyb_sample_42_cout find v(hyb_cout) at=429.5n
.meas tran hyb_sample_42_sum find v(hyb_sum) at=429.5n
.meas tran hyb_sample_43_cout find v(hyb_cout) at=439.5n
.meas tran hyb_sample_43_sum find v(hyb_sum) at=439.5n
.meas tran hyb_sample_44_cout find v(hyb_cout) at=449.5n
.meas tran hyb_sample_44_sum find v(hyb_sum) at=449.5n
.meas tran hyb_sample_45_cout find v(hyb_cout) at=459.5n
.meas tran hyb_sample_45_sum find v(hyb_sum) at=459.5n
.meas tran hyb_sample_46_cout find v(hyb_cout) at=469.5n
.meas tran hyb_sample_46_sum find v(hyb_sum) at=469.5n
.meas tran hyb_sample_47_cout find v(hyb_cout) at=479.5n
.meas tran hyb_sample_47_sum find v(hyb_sum) at=479.5n
.meas tran hyb_sample_48_cout find v(hyb_cout) at=489.5n
.meas tran hyb_sample_48_sum find v(hyb_sum) at=489.5n
.meas tran hyb_sample_49_cout find v(hyb_cout) at=499.5n
.meas tran hyb_sample_49_sum find v(hyb_sum) at=499.5n
.meas tran hyb_sample_50_cout find v(hyb_cout) at=509.5n
.meas tran hyb_sample_50_sum find v(hyb_sum) at=509.5n
.meas tran hyb_sample_51_cout find v(hyb_cout) at=519.5n
.meas tran hyb_sample_51_sum find v(hyb_sum) at=519.5n
.meas tran hyb_sample_52_cout find v(hyb_cout) at=529.5n
.meas tran hyb_sample_52_sum find v(hyb_sum) at=529.5n
.meas tran hyb_sample_53_cout find v(hyb_cout) at=539.5n
.meas tran hyb_sample_53_sum find v(hyb_sum) at=539.5n
.meas tran hyb_sample_54_cout find v(hyb_cout) at=549.5n
.meas tran hyb_sample_54_sum find v(hyb_sum) at=549.5n
.meas tran hyb_sample_55_cout find v(hyb_cout) at=559.5n
.meas tran hyb_sample_55_sum find v(hyb_sum) at=559.5n
.meas tran hyb_sample_56_cout find v(hyb_cout) at=569.5n
.meas tran hyb_sample_56_sum find v(hyb_sum) at=569.5n
.meas tran hyb_errors param='(abs(hyb_sample_0_cout)>0.1*vdd)+(abs(hyb_sample_0_sum)>0.1*vdd)+(abs(hyb_sample_1_cout)>0.1*vdd)+(abs(hyb_sample_1_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_2_cout)>0.1*vdd)+(abs(hyb_sample_2_sum)>0.1*vdd)+(abs(hyb_sample_3_cout)>0.1*vdd)+(abs(hyb_sample_3_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_4_cout)>0.1*vdd)+(abs(hyb_sample_4_sum)>0.1*vdd)+(abs(hyb_sample_5_cout-vdd)>0.1*vdd)+(abs(hyb_sample_5_sum)>0.1*vdd)+
+ (abs(hyb_sample_6_cout)>0.1*vdd)+(abs(hyb_sample_6_sum)>0.1*vdd)+(abs(hyb_sample_7_cout)>0.1*vdd)+(abs(hyb_sample_7_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_8_cout)>0.1*vdd)+(abs(hyb_sample_8_sum)>0.1*vdd)+(abs(hyb_sample_9_cout-vdd)>0.1*vdd)+(abs(hyb_sample_9_sum)>0.1*vdd)+
+ (abs(hyb_sample_10_cout)>0.1*vdd)+(abs(hyb_sample_10_sum)>0.1*vdd)+(abs(hyb_sample_11_cout-vdd)>0.1*vdd)+(abs(hyb_sample_11_sum)>0.1*vdd)+
+ (abs(hyb_sample_12_cout)>0.1*vdd)+(abs(hyb_sample_12_sum)>0.1*vdd)+(abs(hyb_sample_13_cout-vdd)>0.1*vdd)+(abs(hyb_sample_13_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_14_cout)>0.1*vdd)+(abs(hyb_sample_14_sum-vdd)>0.1*vdd)+(abs(hyb_sample_15_cout)>0.1*vdd)+(abs(hyb_sample_15_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_16_cout)>0.1*vdd)+(abs(hyb_sample_16_sum-vdd)>0.1*vdd)+(abs(hyb_sample_17_cout-vdd)>0.1*vdd)+(abs(hyb_sample_17_sum)>0.1*vdd)+
+ (abs(hyb_sample_18_cout)>0.1*vdd)+(abs(hyb_sample_18_sum-vdd)>0.1*vdd)+(abs(hyb_sample_19_cout)>0.1*vdd)+(abs(hyb_sample_19_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_20_cout)>0.1*vdd)+(abs(hyb_sample_20_sum-vdd)>0.1*vdd)+(abs(hyb_sample_21_cout-vdd)>0.1*vdd)+(abs(hyb_sample_21_sum)>0.1*vdd)+
+ (abs(hyb_sample_22_cout)>0.1*vdd)+(abs(hyb_sample_22_sum-vdd)>0.1*vdd)+(abs(hyb_sample_23_cout-vdd)>0.1*vdd)+(abs(hyb_sample_23_sum)>0.1*vdd)+
+ (abs(hyb_sample_24_cout)>0.1*vdd)+(abs(hyb_sample_24_sum-vdd)>0.1*vdd)+(abs(hyb_sample_25_cout-vdd)>0.1*vdd)+(abs(hyb_sample_25_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_26_cout)>0.1*vdd)+(abs(hyb_sample_26_sum-vdd)>0.1*vdd)+(abs(hyb_sample_27_cout-vdd)>0.1*vdd)+(abs(hyb_sample_27_sum)>0.1*vdd)+
+ (abs(hyb_sample_28_cout)>0.1*vdd)+(abs(hyb_sample_28_sum-vdd)>0.1*vdd)+(abs(hyb_sample_29_cout)>0.1*vdd)+(abs(hyb_sample_29_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_30_cout)>0.1*vdd)+(abs(hyb_sample_30_sum-vdd)>0.1*vdd)+(abs(hyb_sample_31_cout-vdd)>0.1*vdd)+(abs(hyb_sample_31_sum)>0.1*vdd)+
+ (abs(hyb_sample_32_cout)>0.1*vdd)+(abs(hyb_sample_32_sum-vdd)>0.1*vdd)+(abs(hyb_sample_33_cout-vdd)>0.1*vdd)+(abs(hyb_sample_33_sum)>0.1*vdd)+
+ (abs(hyb_sample_34_cout)>0.1*vdd)+(abs(hyb_sample_34_sum-vdd)>0.1*vdd)+(abs(hyb_sample_35_cout-vdd)>0.1*vdd)+(abs(hyb_sample_35_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_36_cout-vdd)>0.1*vdd)+(abs(hyb_sample_36_sum)>0.1*vdd)+(abs(hyb_sample_37_cout)>0.1*vdd)+(abs(hyb_sample_37_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_38_cout-vdd)>0.1*vdd)+(abs(hyb_sample_38_sum)>0.1*vdd)+(abs(hyb_sample_39_cout-vdd)>0.1*vdd)+(abs(hyb_sample_39_sum)>0.1*vdd)+
+ (abs(hyb_sample_40_cout-vdd)>0.1*vdd)+(abs(hyb_sample_40_sum)>0.1*vdd)+(abs(hyb_sample_41_cout-vdd)>0.1*vdd)+(abs(hyb_sample_41_sum)>0.1*vdd)+
+ (abs(hyb_sample_42_cout-vdd)>0.1*vdd)+(abs(hyb_sample_42_sum)>0.1*vdd)+(abs(hyb_sample_43_cout-vdd)>0.1*vdd)+(abs(hyb_sample_43_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_44_cout)>0.1*vdd)+(abs(hyb_sample_44_sum-vdd)>0.1*vdd)+(abs(hyb_sample_45_cout-vdd)>0.1*vdd)+(abs(hyb_sample_45_sum)>0.1*vdd)+
+ (abs(hyb_sample_46_cout)>0.1*vdd)+(abs(hyb_sample_46_sum-vdd)>0.1*vdd)+(abs(hyb_sample_47_cout-vdd)>0.1*vdd)+(abs(hyb_sample_47_sum)>0.1*vdd)+
+ (abs(hyb_sample_48_cout)>0.1*vdd)+(abs(hyb_sample_48_sum-vdd)>0.1*vdd)+(abs(hyb_sample_49_cout-vdd)>0.1*vdd)+(abs(hyb_sample_49_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_50_cout-vdd)>0.1*vdd)+(abs(hyb_sample_50_sum)>0.1*vdd)+(abs(hyb_sample_51_cout-vdd)>0.1*vdd)+(abs(hyb_sample_51_sum)>0.1*vdd)+
+ (abs(hyb_sample_52_cout-vdd)>0.1*vdd)+(abs(hyb_sample_52_sum)>0.1*vdd)+(abs(hyb_sample_53_cout-vdd)>0.1*vdd)+(abs(hyb_sample_53_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_54_cout-vdd)>0.1*vdd)+(abs(hyb_sample_54_sum)>0.1*vdd)+(abs(hyb_sample_55_cout-vdd)>0.1*vdd)+(abs(hyb_sample_55_sum-vdd)>0.1*vdd)+
+ (abs(hyb_sample_56_cout)>0.1*vdd)+(abs(hyb_sample_56_sum)>0.1*vdd)'
* delays
.meas tran hyb_delay_1_sum trig v(hyb_cin) val={vdd/2} td=10n cross=1 targ v(hyb_sum) val={vdd/2} td=10n rise=1
.meas tran hyb_delay_2_sum trig v(hyb_cin) val={vdd/2} td=20n cross=1 targ v(hyb_sum) val={vdd/2} td=20n fall=1
.meas tran hyb_delay_3_sum trig v(hyb_b) val={vdd/2} td=30n cross=1 targ v(hyb_sum) val={vdd/2} td=30n rise=1
.meas tran hyb_delay_4_sum trig v(hyb_b) val={vdd/2} td=40n cross=1 targ v(hyb_sum) val={vdd/2} td=40n fall=1
.meas tran hyb_delay_5_cout trig v(hyb_b) val={vdd/2} td=50n cross=1 targ v(hyb_cout) val={vdd/2} td=50n rise=1
.meas tran hyb_delay_6_cout trig v(hyb_b) val={vdd/2} td=60n cross=1 targ v(hyb_cout) val={vdd/2} td=60n fall=1
.meas tran hyb_delay_7_sum trig v(hyb_a) val={vdd/2} td=70n cross=1 targ v(hyb_sum) val={vdd/2} td=70n rise=1
.meas tran hyb_delay_8_sum trig v(hyb_a) val={vdd/2} td=80n cross=1 targ v(hyb_sum) val={vdd/2} td=80n fall=1
.meas tran hyb_delay_9_cout trig v(hyb_a) val={vdd/2} td=90n cross=1 targ v(hyb_cout) val={vdd/2} td=90n rise=1
.meas tran hyb_delay_10_cout trig v(hyb_a) val={vdd/2} td=100n cross=1 targ v(hyb_cout) val={vdd/2} td=100n fall=1
.meas tran hyb_delay_11_cout trig v(hyb_a) val={vdd/2} td=110n cross=1 targ v(hyb_cout) val={vdd/2} td=110n rise=1
.meas tran hyb_delay_12_cout trig v(hyb_a) val={vdd/2} td=120n cross=1 targ v(hyb_cout) val={vdd/2} td=120n fall=1
.meas tran hyb_delay_13_cout trig v(hyb_a) val={vdd/2} td=130n cross=1 targ v(hyb_cout) val={vdd/2} td=130n rise=1
.meas tran hyb_delay_13_sum trig v(hyb_a) val={vdd/2} td=130n cross=1 targ v(hyb_sum) val={vdd/2} td=130n rise=1
.meas tran hyb_delay_14_cout trig v(hyb_a) val={vdd/2} td=140n cross=1 targ v(hyb_cout) val={vdd/2} td=140n fall=1
.meas tran hyb_delay_17_cout trig v(hyb_b) val={vdd/2} td=170n cross=1 targ v(hyb_cout) val={vdd/2} td=170n rise=1
.meas tran hyb_delay_17_sum trig v(hyb_b) val={vdd/2} td=170n cross=1 targ v(hyb_sum) val={vdd/2} td=170n fall=1
.meas tran hyb_delay_18_cout trig v(hyb_b) val={vdd/2} td=180n cross=1 targ v(hyb_cout) val={vdd/2} td=180n fall=1
.meas tran hyb_delay_18_sum trig v(hyb_b) val={vdd/2} td=180n cross=1 targ v(hyb_sum) val={vdd/2} td=180n rise=1
.meas tran hyb_delay_21_cout trig v(hyb_a) val={vdd/2} td=210n cross=1 targ v(hyb_cout) val={vdd/2} td=210n rise=1
.meas tran hyb_delay_21_sum trig v(hyb_a) val={vdd/2} td=210n cross=1 targ v(hyb_sum) val={vdd/2} td=210n fall=1
.meas tran hyb_delay_22_cout trig v(hyb_a) val={vdd/2} td=220n cross=1 targ v(hyb_cout) val={vdd/2} td=220n fall=1
.meas tran hyb_delay_22_sum trig v(hyb_a) val={vdd/2} td=220n cross=1 targ v(hyb_sum) val={vdd/2} td=220n rise=1
.meas tran hyb_delay_23_cout trig v(hyb_a) val={vdd/2} td=230n cross=1 targ v(hyb_cout) val={vdd/2} td=230n rise=1
.meas tran hyb_delay_23_sum trig v(hyb_a) val={vdd/2} td=230n cross=1 targ v(hyb_sum) val={vdd/2} td=230n fall=1
.meas tran hyb_delay_24_cout trig v(hyb_a) val={vdd/2} td=240n cross=1 targ v(hyb_cout) val={vdd/2} td=240n fall=1
.meas tran hyb_delay_24_sum trig v(hyb_a) val={vdd/2} td=240n cross=1 targ v(hyb_sum) val={vdd/2} td=240n rise=1
.meas tran hyb_delay_25_cout trig v(hyb_a) val={vdd/2} td=250n cross=1 targ v(hyb_cout) val={vdd/2} td=250n rise=1
.meas tran hyb_delay_26_cout trig v(hyb_a) val={vdd/2} td=260n cross=1 targ v(hyb_cout) val={vdd/2} td=260n fall=1
.meas tran hyb_delay_27_cout trig v(hyb_cin) val={vdd/2} td=270n cross=1 targ v(hyb_cout) val={vdd/2} td=270n rise=1
.meas tran hyb_delay_27_sum trig v(hyb_cin) val={vdd/2} td=270n cross=1 targ v(hyb_sum) val={vdd/2} td=270n fall=1
.meas tran hyb_delay_28_cout trig v(hyb_cin) val={vdd/2} td=280n cross=1 targ v(hyb_cout) val={vdd/2} td=280n fall=1
.meas tran hyb_delay_28_sum trig v(hyb_cin) val={vdd/2} td=280n cross=1 targ v(hyb_sum) val={vdd/2} td=280n rise=1
.meas tran hyb_delay_31_cout trig v(hyb_a) val={vdd/2} td=310n cross=1 targ v(hyb_cout) val={vdd/2} td=310n rise=1
.meas tran hyb_delay_31_sum trig v(hyb_a) val={vdd/2} td=310n cross=1 targ v(hyb_sum) val={vdd/2} td=310n fall=1
.meas tran hyb_delay_32_cout trig v(hyb_a) val={vdd/2} td=320n cross=1 targ v(hyb_cout) val={vdd/2} td=320n fall=1
.meas tran hyb_delay_32_sum trig v(hyb_a) val={vdd/2} td=320n cross=1 targ v(hyb_sum) val={vdd/2} td=320n rise=1
.meas tran hyb_delay_33_cout trig v(hyb_a) val={vdd/2} td=330n cross=1 targ v(hyb_cout) val={vdd/2} td=330n rise=1
.meas tran hyb_delay_33_sum trig v(hyb_a) val={vdd/2} td=330n cross=1 targ v(hyb_sum) val={vdd/2} td=330n fall=1
.meas tran hyb_delay_34_cout trig v(hyb_a) val={vdd/2} td=340n cross=1 targ v(hyb_cout) val={vdd/2} td=340n fall=1
.meas tran hyb_delay_34_sum trig v(hyb_a) val={vdd/2} td=340n cross=1 targ v(hyb_sum) val={vdd/2} td=340n rise=1
.meas tran hyb_delay_35_cout trig v(hyb_a) val={vdd/2} td=350n cross=1 targ v(hyb_cout) val={vdd/2} td=350n rise=1
.meas tran hyb_delay_36_sum trig v(hyb_a) val={vdd/2} td=360n cross=1 targ v(hyb_sum) val={vdd/2} td=360n fall=1
.meas tran hyb_delay_37_cout trig v(hyb_a) val={vdd/2} td=370n cross=1 targ v(hyb_cout) val={vdd/2} td=370n fall=1
.meas tran hyb_delay_37_sum trig v(hyb_a) val={vdd/2} td=370n cross=1 targ v(hyb_sum) val={vdd/2} td=370n rise=1
.meas tran hyb_delay_38_cout trig v(hyb_a) val={vdd/2} td=380n cross=1 targ v(hyb_cout) val={vdd/2} td=380n rise=1
.meas tran hyb_delay_38_sum trig v(hyb_a) val={vdd/2} td=380n cross=1 targ v(hyb_sum) val={vdd/2} td=380n fall=1
.meas tran hyb_delay_43_sum trig v(hyb_a) val={vdd/2} td=430n cross=1 targ v(hyb_sum) val={vdd/2} td=430n rise=1
.meas tran hyb_delay_44_cout trig v(hyb_b) val={vdd/2} td=440n cross=1 targ v(hyb_cout) val={vdd/2} td=440n fall=1
.meas tran hyb_delay_45_cout trig v(hyb_cin) val={vdd/2} td=450n cross=1 targ v(hyb_cout) val={vdd/2} td=450n rise=1
.meas tran hyb_delay_45_sum trig v(hyb_cin) val={vdd/2} td=450n cross=1 targ v(hyb_sum) val={vdd/2} td=450n fall=1
.meas tran hyb_delay_46_cout trig v(hyb_cin) val={vdd/2} td=460n cross=1 targ v(hyb_cout) val={vdd/2} td=460n fall=1
.meas tran hyb_delay_46_sum trig v(hyb_cin) val={vdd/2} td=460n cross=1 targ v(hyb_sum) val={vdd/2} td=460n rise=1
.meas tran hyb_delay_47_cout trig v(hyb_b) val={vdd/2} td=470n cross=1 targ v(hyb_cout) val={vdd/2} td=470n rise=1
.meas tran hyb_delay_47_sum trig v(hyb_b) val={vdd/2} td=470n cross=1 targ v(hyb_sum) val={vdd/2} td=470n fall=1
.meas tran hyb_delay_48_cout trig v(hyb_b) val={vdd/2} td=480n cross=1 targ v(hyb_cout) val={vdd/2} td=480n fall=1
.meas tran hyb_delay_48_sum trig v(hyb_b) val={vdd/2} td=480n cross=1 targ v(hyb_sum) val={vdd/2} td=480n rise=1
.meas tran hyb_delay_49_cout trig v(hyb_b) val={vdd/2} td=490n cross=1 targ v(hyb_cout) val={vdd/2} td=490n rise=1
.meas tran hyb_delay_50_sum trig v(hyb_b) val={vdd/2} td=500n cross=1 targ v(hyb_sum) val={vdd/2} td=500n fall=1
.meas tran hyb_delay_53_sum trig v(hyb_b) val={vdd/2} td=530n cross=1 targ v(hyb_sum) val={vdd/2} td=530n rise=1
.meas tran hyb_delay_54_sum trig v(hyb_cin) val={vdd/2} td=540n cross=1 targ v(hyb_sum) val={vdd/2} td=540n fall=1
.meas tran hyb_delay_55_sum trig v(hyb_cin) val={vdd/2} td=550n cross=1 targ v(hyb_sum) val={vdd/2} td=550n rise=1
.meas tran hyb_delay_56_cout trig v(hyb_a) val={vdd/2} td=560n cross=1 targ v(hyb_cout) val={vdd/2} td=560n fall=1
.meas tran hyb_delay_56_sum trig v(hyb_a) val={vdd/2} td=560n cross=1 targ v(hyb_sum) val={vdd/2} td=560n fall=1
.meas tran hyb_delay_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(hyb_delay_1_sum,
+ hyb_delay_2_sum),
+ hyb_delay_3_sum),
+ hyb_delay_4_sum),
+ hyb_delay_5_cout),
+ hyb_delay_6_cout),
+ hyb_delay_7_sum),
+ hyb_delay_8_sum),
+ hyb_delay_9_cout),
+ hyb_delay_10_cout),
+ hyb_delay_11_cout),
+ hyb_delay_12_cout),
+ hyb_delay_13_cout),
+ hyb_delay_13_sum),
+ hyb_delay_14_cout),
+ hyb_delay_17_cout),
+ hyb_delay_17_sum),
+ hyb_delay_18_cout),
+ hyb_delay_18_sum),
+ hyb_delay_21_cout),
+ hyb_delay_21_sum),
+ hyb_delay_22_cout),
+ hyb_delay_22_sum),
+ hyb_delay_23_cout),
+ hyb_delay_23_sum),
+ hyb_delay_24_cout),
+ hyb_delay_24_sum),
+ hyb_delay_25_cout),
+ hyb_delay_26_cout),
+ hyb_delay_27_cout),
+ hyb_delay_27_sum),
+ hyb_delay_28_cout),
+ hyb_delay_28_sum),
+ hyb_delay_31_cout),
+ hyb_delay_31_sum),
+ hyb_delay_32_cout),
+ hyb_delay_32_sum),
+ hyb_delay_33_cout),
+ hyb_delay_33_sum),
+ hyb_delay_34_cout),
+ hyb_delay_34_sum),
+ hyb_delay_35_cout),
+ hyb_delay_36_sum),
+ hyb_delay_37_cout),
+ hyb_delay_37_sum),
+ hyb_delay_38_cout),
+ hyb_delay_38_sum),
+ hyb_delay_43_sum),
+ hyb_delay_44_cout),
+ hyb_delay_45_cout),
+ hyb_delay_45_sum),
+ hyb_delay_46_cout),
+ hyb_delay_46_sum),
+ hyb_delay_47_cout),
+ hyb_delay_47_sum),
+ hyb_delay_48_cout),
+ hyb_delay_48_sum),
+ hyb_delay_49_cout),
+ hyb_delay_50_sum),
+ hyb_delay_53_sum),
+ hyb_delay_54_sum),
+ hyb_delay_55_sum),
+ hyb_delay_56_cout),
+ hyb_delay_56_sum)
+ + 0*(hyb_delay_1_sum+hyb_delay_2_sum+hyb_delay_3_sum+hyb_delay_4_sum+hyb_delay_5_cout+hyb_delay_6_cout+
+ hyb_delay_7_sum+hyb_delay_8_sum+hyb_delay_9_cout+hyb_delay_10_cout+hyb_delay_11_cout+hyb_delay_12_cout+
+ hyb_delay_13_cout+hyb_delay_13_sum+hyb_delay_14_cout+hyb_delay_17_cout+hyb_delay_17_sum+hyb_delay_18_cout+
+ hyb_delay_18_sum+hyb_delay_21_cout+hyb_delay_21_sum+hyb_delay_22_cout+hyb_delay_22_sum+hyb_delay_23_cout+
+ hyb_delay_23_sum+hyb_delay_24_cout+hyb_delay_24_sum+hyb_delay_25_cout+hyb_delay_26_cout+hyb_delay_27_cout+
+ hyb_delay_27_sum+hyb_delay_28_cout+hyb_delay_28_sum+hyb_delay_31_cout+hyb_delay_31_sum+hyb_delay_32_cout+
+ hyb_delay_32_sum+hyb_delay_33_cout+hyb_delay_33_sum+hyb_delay_34_cout+hyb_delay_34_sum+hyb_delay_35_cout+
+ hyb_delay_36_sum+hyb_delay_37_cout+hyb_delay_37_sum+hyb_delay_38_cout+hyb_delay_38_sum+hyb_delay_43_sum+
+ hyb_delay_44_cout+hyb_delay_45_cout+hyb_delay_45_sum+hyb_delay_46_cout+hyb_delay_46_sum+hyb_delay_47_cout+
+ hyb_delay_47_sum+hyb_delay_48_cout+hyb_delay_48_sum+hyb_delay_49_cout+hyb_delay_50_sum+hyb_delay_53_sum+
+ hyb_delay_54_sum+hyb_delay_55_sum+hyb_delay_56_cout+hyb_delay_56_sum)'
* power
.meas tran hyb_supply_a avg i(vhyb_vpwr) from=10n to=570n
.meas tran hyb_input_a_w avg par('-v(hyb_a)*i(vhyb_a)') from=10n to=570n
.meas tran hyb_input_b_w avg par('-v(hyb_b)*i(vhyb_b)') from=10n to=570n
.meas tran hyb_input_cin_w avg par('-v(hyb_cin)*i(vhyb_cin)') from=10n to=570n
.meas tran hyb_power_uw param='-1e6*vdd*hyb_supply_a'
.meas tran hyb_power_in_uw param='1e6*(hyb_input_a_w+hyb_input_b_w+hyb_input_cin_w)'
.meas tran hyb_power_all_uw param='hyb_power_uw+hyb_power_in_uw'
.meas tran hyb_pdp_fj param='1e-3*hyb_delay_ps*hyb_power_uw'
.meas tran hlm4_over_hyb param='hlm4_pdp_fj/hyb_pdp_fj'
.end
