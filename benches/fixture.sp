* Channel under test: 2 x 200 ohm source, 0.3 pF per output, pins driven through 1 kohm

.include ../spice/etalif_channel.sp

.param code=7 emf1=0 emf2=0 f1=1.9meg f2=2.1meg tone_start=20u
.param ramp=5u test_on=1 test_rise=1e3 test_fall=2e3 dc_on=0
.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* SUPPLY
vsupply vdd 0 dc {dc_on*vdd} pwl(0 {dc_on*vdd} {ramp} {vdd})

* SOURCE
* A passive mixer: a floating EMF behind 2 x 200 ohm, whose common mode the channel sets.
vtone1 sp mid dc 0 ac 1 sin(0 {emf1} {f1} {tone_start})
vtone2 mid sn dc 0 sin(0 {emf2} {f2} {tone_start})
rsp sp inp 200 noisy=0
rsn sn inn 200 noisy=0

* LOAD
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* PINS
* Static pins follow the supply ramp, as a logic driver on the same supply would.
* With dc_on=1 the supply and pins hold their levels from the start, for the operating points
* of .ac and .noise and for a transient that starts settled; with dc_on=0 a transient starts
* from 0 V and ramps.
vtrim0 t0s 0 dc {dc_on*bit0*vdd} pwl(0 {dc_on*bit0*vdd} {ramp} {bit0*vdd})
vtrim1 t1s 0 dc {dc_on*bit1*vdd} pwl(0 {dc_on*bit1*vdd} {ramp} {bit1*vdd})
vtrim2 t2s 0 dc {dc_on*bit2*vdd} pwl(0 {dc_on*bit2*vdd} {ramp} {bit2*vdd})
vtrim3 t3s 0 dc {dc_on*bit3*vdd} pwl(0 {dc_on*bit3*vdd} {ramp} {bit3*vdd})
rtrim0 t0s t0 1k
rtrim1 t1s t1 1k
rtrim2 t2s t2 1k
rtrim3 t3s t3 1k
vtest tsts 0 dc 0 pwl(0 0 {test_rise} 0 {test_rise+2n} {test_on*vdd} {test_fall} {test_on*vdd} {test_fall+2n} 0)
rtest tsts tst 1k
cosc osc 0 20f

xdut vdd 0 inp inn outp outn t0 t1 t2 t3 tst osc etalif_channel
