ETALIF function: power-up, code 7, 1 MHz tone of 20 mV
.include fixture.sp
.param emf1=20m f1=1meg tone_start=20u

.save i(vsupply) v(outp) v(outn)
.tran 5n 40u
.meas tran idle_current avg i(vsupply) from=14u to=19u
.meas tran power_mw param='-idle_current*vdd*1e3'
.meas tran out_pp pp par('v(outp)-v(outn)') from=30u to=40u
.meas tran gain_db param='20*log10(out_pp/(2*emf1))'
.meas tran out_cm avg v(outp) from=14u to=19u
.end
