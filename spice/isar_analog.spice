* isar analog core
.include dac_array.spice

.subckt isar_analog vdd vss iin iref ibias vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp rdy

* front end
* The op-amp input and the feedback network are one net here, the summing node iin.
xbias vdd vss vcm ibias vbn vgn vgp dac_vbn dac_vcas bias
xtia vdd vss vcm iin iin tia_out vbn vgn vgp tia
xpreamp vdd vss vcm tia_out pre_p pre_n vbn preamp
xlatch vdd vss clk_buf pre_p pre_n cmp rdy latch

* clock buffer
xclk1 clk vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_2
xclk2 clk_n vss vss vdd vdd clk_buf sky130_fd_sc_hd__inv_4

* DAC switch drivers
xd7n d7 vss vss vdd vdd b7_n sky130_fd_sc_hd__inv_2
xd7p b7_n vss vss vdd vdd b7 sky130_fd_sc_hd__inv_2
xd6n d6 vss vss vdd vdd b6_n sky130_fd_sc_hd__inv_2
xd6p b6_n vss vss vdd vdd b6 sky130_fd_sc_hd__inv_2
xd5n d5 vss vss vdd vdd b5_n sky130_fd_sc_hd__inv_2
xd5p b5_n vss vss vdd vdd b5 sky130_fd_sc_hd__inv_2
xd4n d4 vss vss vdd vdd b4_n sky130_fd_sc_hd__inv_2
xd4p b4_n vss vss vdd vdd b4 sky130_fd_sc_hd__inv_2
xd3n d3 vss vss vdd vdd b3_n sky130_fd_sc_hd__inv_2
xd3p b3_n vss vss vdd vdd b3 sky130_fd_sc_hd__inv_2
xd2n d2 vss vss vdd vdd b2_n sky130_fd_sc_hd__inv_2
xd2p b2_n vss vss vdd vdd b2 sky130_fd_sc_hd__inv_2
xd1n d1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_2
xd1p b1_n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_2
xd0n d0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_2
xd0p b0_n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_2

* DAC
xdac vdd vss iin iref b7 b6 b5 b4 b3 b2 b1 b0 b7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n dac_vbn dac_vcas dac_array

* trim switch drivers
xt4n t4 vss vss vdd vdd t4_n sky130_fd_sc_hd__inv_2
xt4p t4_n vss vss vdd vdd t4_b sky130_fd_sc_hd__inv_2
xt3n t3 vss vss vdd vdd t3_n sky130_fd_sc_hd__inv_2
xt3p t3_n vss vss vdd vdd t3_b sky130_fd_sc_hd__inv_2
xt2n t2 vss vss vdd vdd t2_n sky130_fd_sc_hd__inv_2
xt2p t2_n vss vss vdd vdd t2_b sky130_fd_sc_hd__inv_2
xt1n t1 vss vss vdd vdd t1_n sky130_fd_sc_hd__inv_2
xt1p t1_n vss vss vdd vdd t1_b sky130_fd_sc_hd__inv_2
xt0n t0 vss vss vdd vdd t0_n sky130_fd_sc_hd__inv_2
xt0p t0_n vss vss vdd vdd t0_b sky130_fd_sc_hd__inv_2

* trim DAC
xtrim vdd vss iin t4_b t3_b t2_b t1_b t0_b t4_n t3_n t2_n t1_n t0_n dac_vbn iref trim_dac

.ends isar_analog
