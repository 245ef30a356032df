* isar core with a static code
.include ../spice/dac_array.spice
.subckt core_static vdd vss vcm sum inm iref ibias tia_out
+ b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n
xbias vdd vss vcm ibias vbn vgn vgp dac_vbn dac_vcas bias
xtia vdd vss vcm inm sum tia_out vbn vgn vgp tia
xpreamp vdd vss vcm tia_out pre_p pre_n vbn preamp
xlatch vdd vss vss pre_p pre_n cmp rdy latch
xdac vdd vss sum iref b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n dac_vbn dac_vcas dac_array

* trim held at code 0
xtrim vdd vss sum vss vss vss vss vss vdd vdd vdd vdd vdd dac_vbn iref trim_dac
.ends core_static
