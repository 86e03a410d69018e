ETALIF function: power-up, code 7, 1 MHz tone of 20 mV
.include fixture.sp
.param emf1=20m f1=1meg tone_start=13u

.save i(vsupply) v(outp) v(outn)
.tran 5n 23u
.meas tran idle_current avg i(vsupply) from=10u to=13u
.meas tran power_mw param='-idle_current*vdd*1e3'
.meas tran out_pp pp par('v(outp)-v(outn)') from=18u to=23u
.meas tran gain_db param='20*log10(out_pp/(2*emf1))'
.meas tran out_cm avg v(outp) from=10u to=13u
.end
