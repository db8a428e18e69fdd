# build/sizing/sizes.tcl made by: tclsh sizing/size.tcl -merge hlm4 hyb (commit 7195750 (dirty)), from build/sizing/ADDER/
# dict SIZES: cell -> device -> {W L} (um)
set SIZES {}
# build/sizing/hlm4/sizes.tcl made by: tclsh sizing/size.tcl hlm4 (commit 6f48912 (dirty))
# build/sizing/hyb/sizes.tcl made by: tclsh sizing/size.tcl hyb (commit 6f48912 (dirty))
# step 5: sulk_xxn2_1
dict set SIZES sulk_xxn2_1 MP1 {W 1.18 L 0.16}
dict set SIZES sulk_xxn2_1 MP2 {W 1.18 L 0.16}
dict set SIZES sulk_xxn2_1 MP3 {W 1.18 L 0.16}
dict set SIZES sulk_xxn2_1 MP4 {W 1.18 L 0.16}
dict set SIZES sulk_xxn2_1 MP5 {W 1.18 L 0.22}
dict set SIZES sulk_xxn2_1 MP6 {W 1.18 L 0.22}
dict set SIZES sulk_xxn2_1 MP7 {W 1.18 L 0.22}
dict set SIZES sulk_xxn2_1 MN1 {W 0.96 L 0.16}
dict set SIZES sulk_xxn2_1 MN2 {W 0.96 L 0.16}
dict set SIZES sulk_xxn2_1 MN3 {W 0.96 L 0.16}
dict set SIZES sulk_xxn2_1 MN4 {W 0.96 L 0.20}
dict set SIZES sulk_xxn2_1 MN5 {W 0.96 L 0.20}
dict set SIZES sulk_xxn2_1 MN6 {W 0.96 L 0.16}
dict set SIZES sulk_xxn2_1 MN7 {W 0.96 L 0.16}
# step 5: sulk_ha_1
dict set SIZES sulk_ha_1 MP1 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP2 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP3 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP4 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP5 {W 1.18 L 0.22}
dict set SIZES sulk_ha_1 MP6 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP8 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP9 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MP10 {W 1.18 L 0.16}
dict set SIZES sulk_ha_1 MN1 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN2 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN3 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN4 {W 0.96 L 0.20}
dict set SIZES sulk_ha_1 MN5 {W 0.96 L 0.20}
dict set SIZES sulk_ha_1 MN6 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN8 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN9 {W 0.96 L 0.16}
dict set SIZES sulk_ha_1 MN10 {W 0.96 L 0.16}
# step 5: sulk_inv_st_1
dict set SIZES sulk_inv_st_1 MP1 {W 1.18 L 0.16}
dict set SIZES sulk_inv_st_1 MP2 {W 1.18 L 0.16}
dict set SIZES sulk_inv_st_1 MP3 {W 1.18 L 0.22}
dict set SIZES sulk_inv_st_1 MN1 {W 0.96 L 0.16}
dict set SIZES sulk_inv_st_1 MN2 {W 0.96 L 0.16}
dict set SIZES sulk_inv_st_1 MN3 {W 0.96 L 0.16}
# step 5: sulk_fa_hlm4_1
dict set SIZES sulk_fa_hlm4_1 MP1 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP2 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP3 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP4 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP5 {W 1.18 L 0.22}
dict set SIZES sulk_fa_hlm4_1 MN1 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN2 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN3 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN4 {W 0.96 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MN5 {W 0.96 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MP21 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP22 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP23 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP24 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN21 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN22 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN23 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN24 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP30 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN30 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP31 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MP32 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MP33 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN31 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN32 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN33 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MP41 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MP42 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hlm4_1 MP43 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN41 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN42 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hlm4_1 MN43 {W 0.96 L 0.16}
# step 5: sulk_fa_hyb_1
dict set SIZES sulk_fa_hyb_1 MP1 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP2 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP3 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP4 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP5 {W 1.18 L 0.22}
dict set SIZES sulk_fa_hyb_1 MN1 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN2 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN3 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN4 {W 0.96 L 0.20}
dict set SIZES sulk_fa_hyb_1 MN5 {W 0.96 L 0.20}
dict set SIZES sulk_fa_hyb_1 MP10 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MN10 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP6 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP7 {W 1.18 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP11 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MN6 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN7 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN11 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MP8 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MP12 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MP9 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MP13 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MP14 {W 1.18 L 0.20}
dict set SIZES sulk_fa_hyb_1 MN8 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN12 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN9 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN13 {W 0.96 L 0.16}
dict set SIZES sulk_fa_hyb_1 MN14 {W 0.96 L 0.16}
