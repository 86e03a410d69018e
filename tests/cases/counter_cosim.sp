counter through d_cosim, 3.5 MHz on osc from 6 us after test
.include ../../spice/etalif_counter_cosim.sp

* SUPPLY AND CONTROLS
vdd vdd 0 1.8
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u 1.8)
vtest test_src 0 pwl(0 0 1u 0 1.001u 1.8)
rrst rst_src rst_n 1k
rtest test_src test 1k
crst rst_n 0 50f
ctest test 0 50f

* REFERENCE CLOCK AND OSCILLATION
* the reference clock is a digital node, as in the channel's test-mode bench
vclk_control clk_control 0 0
aclk clk_control clk_d reference_clock
.model reference_clock d_osc(cntl_array=[-1 1] freq_array=[16.368e6 16.368e6] duty_cycle=0.5)
vosc osc_src 0 pulse(0 1.8 7u 1n 1n 141.857n 285.714n)
rosc osc_src osc 1k
cosc osc 0 50f

xcounter vdd 0 clk_d rst_n test osc count0 count1 count2 count3 count4 count5 count6 count7 count8 done overflow fail
+ etalif_counter_cosim

.option noinit
.tran 2n 32u
.control
run
meas tran done_at when v(done)=0.9 rise=1
let last = length(time) - 1
let read_count = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let read_count = read_count + 2^$bit * (v(count$bit)[last] gt 0.9)
end
let read_done = v(done)[last] gt 0.9
let read_overflow = v(overflow)[last] gt 0.9
let read_fail = v(fail)[last] gt 0.9
echo "count = $&read_count"
echo "done = $&read_done"
echo "overflow = $&read_overflow"
echo "fail = $&read_fail"
echo "done_at = $&done_at"
.endc
.end
