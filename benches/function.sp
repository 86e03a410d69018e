ETALIF function: power-up, code 7, 1 MHz tone of 20 mV
.include fixture.sp
.param emf1=20m f1=1meg tone_start=25u

* The bandgap common mode settles last, about 15 us after the 5 us supply ramp at ss, so the idle
* figures are read from 20 us.
.save i(vsupply) v(outp) v(outn)
.tran 5n 35u
.meas tran idle_current avg i(vsupply) from=20u to=25u
.meas tran power_mw param='-idle_current*vdd*1e3'
.meas tran out_pp pp par('v(outp)-v(outn)') from=30u to=35u
.meas tran gain_db param='20*log10(out_pp/(2*emf1))'
.meas tran out_cm avg v(outp) from=20u to=25u
.end
