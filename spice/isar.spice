* isar converter
.include isar_analog.spice

.subckt isar vdd vss iin iref ibias vcm clk rst_n trim4 trim3 trim2 trim1 trim0 trim_we test
+ decision code7 code6 code5 code4 code3 code2 code1 code0 eoc
xanalog vdd vss iin iref ibias vcm clk d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 cmp rdy isar_analog

* sequencer, trim register and test mode
* Icarus runs rtl/sar_logic.sv. The bridges carry the delays of the cells that will replace it:
* 80 ps at the inputs, 300 ps edges at the outputs.
ainputs [rdy cmp rst_n test trim_we trim4 trim3 trim2 trim1 trim0]
+ [rdy_d cmp_d rst_n_d test_d trim_we_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic_input
alogic [rdy_d cmp_d rst_n_d test_d trim_we_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d t4_d t3_d t2_d t1_d t0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d decision_d] sar_logic
aoutputs [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d t4_d t3_d t2_d t1_d t0_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d decision_d]
+ [d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 code7 code6 code5 code4 code3 code2 code1 code0 eoc decision]
+ logic_output
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=80p fall_delay=80p)
.model logic_output dac_bridge(out_low=0 out_high={vdd} t_rise=300p t_fall=300p)
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]
.ends isar
