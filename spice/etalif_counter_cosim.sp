.subckt etalif_counter_cosim vdd vss clk_d rst_n test osc count0 count1 count2 count3 count4 count5 count6 count7 count8 done overflow fail
* The d_cosim model line holds the absolute path of the compiled wrapper, so make writes it into build/rtl/.
.include ../build/rtl/etalif_counter_cosim_model.sp
.model counter_in adc_bridge (in_low=0.9 in_high=0.9)
.model counter_out dac_bridge (out_low=0 out_high=1.8)

* SAMPLE INPUTS
* The reference clock clk_d is a digital node already. An analog clock puts four breakpoints into
* every reference cycle (both ends of both edges), and each of them cuts ngspice's step to a tenth,
* which made the channel's test-mode run take twice as long.
ain [rst_n test osc] [rst_n_d test_d osc_d] counter_in

* COUNTER
* d_cosim maps the first node onto the most significant bit of each vector
acounter [clk_d rst_n_d test_d osc_d]
+ [fail_d overflow_d done_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ etalif_counter_cosim_vvp

* DRIVE OUTPUTS
aout [fail_d overflow_d done_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [fail overflow done count8 count7 count6 count5 count4 count3 count2 count1 count0] counter_out
.ends etalif_counter_cosim
