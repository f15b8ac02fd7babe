Sutor function: eight held levels at the typical corner
* ==============================================================================
* function.sp         Held output against sampled input, eight levels
* ==============================================================================
.include conditions.inc
.include clocks.inc

* ------------------------------------------------------------------------------
* Input levels, one per sample, changed halfway through the previous hold
* ------------------------------------------------------------------------------
vinp inp_src 0 pwl(0 {vdd/2} 375n {vdd/2} 375.1n {vdd/2-0.225000}
+ 475n {vdd/2-0.225000} 475.1n {vdd/2+0.225000} 575n {vdd/2+0.225000}
+ 575.1n {vdd/2-0.096429} 675n {vdd/2-0.096429} 675.1n {vdd/2+0.096429}
+ 775n {vdd/2+0.096429} 775.1n {vdd/2+0.032143} 875n {vdd/2+0.032143}
+ 875.1n {vdd/2-0.032143} 975n {vdd/2-0.032143} 975.1n {vdd/2+0.160714}
+ 1075n {vdd/2+0.160714} 1075.1n {vdd/2-0.160714})
vinn inn_src 0 pwl(0 {vdd/2} 375n {vdd/2} 375.1n {vdd/2+0.225000}
+ 475n {vdd/2+0.225000} 475.1n {vdd/2-0.225000} 575n {vdd/2-0.225000}
+ 575.1n {vdd/2+0.096429} 675n {vdd/2+0.096429} 675.1n {vdd/2-0.096429}
+ 775n {vdd/2-0.096429} 775.1n {vdd/2-0.032143} 875n {vdd/2-0.032143}
+ 875.1n {vdd/2+0.032143} 975n {vdd/2+0.032143} 975.1n {vdd/2-0.160714}
+ 1075n {vdd/2-0.160714} 1075.1n {vdd/2+0.160714})

* ------------------------------------------------------------------------------
* Run and held samples, 1 ns before each hold ends
* ------------------------------------------------------------------------------

.tran 0.1n 1200n 0 1n
.save v(outp) v(outn) v(xdut.xp) v(xdut.xn)
.meas tran held0 find par('v(outp)-v(outn)') at=498.5n
.meas tran held1 find par('v(outp)-v(outn)') at=598.5n
.meas tran held2 find par('v(outp)-v(outn)') at=698.5n
.meas tran held3 find par('v(outp)-v(outn)') at=798.5n
.meas tran held4 find par('v(outp)-v(outn)') at=898.5n
.meas tran held5 find par('v(outp)-v(outn)') at=998.5n
.meas tran held6 find par('v(outp)-v(outn)') at=1098.5n
.meas tran held7 find par('v(outp)-v(outn)') at=1198.5n
.meas tran error0 param='abs(held0-(-0.450000))'
.meas tran error1 param='abs(held1-(+0.450000))'
.meas tran error2 param='abs(held2-(-0.192857))'
.meas tran error3 param='abs(held3-(+0.192857))'
.meas tran error4 param='abs(held4-(+0.064286))'
.meas tran error5 param='abs(held5-(-0.064286))'
.meas tran error6 param='abs(held6-(+0.321429))'
.meas tran error7 param='abs(held7-(-0.321429))'
.meas tran held_error_mv param='1000*max(max(max(max(max(max(max(error0,error1),error2),error3),error4),error5),error6),error7)'

* ------------------------------------------------------------------------------
* Top plates against the rails
* ------------------------------------------------------------------------------
* Largest step of a top plate beyond vdda or below vss from the first sample
* on. A negative figure is the smallest distance left inside the rails.
.meas tran xp_high max v(xdut.xp) from=300n to=1200n
.meas tran xn_high max v(xdut.xn) from=300n to=1200n
.meas tran xp_low min v(xdut.xp) from=300n to=1200n
.meas tran xn_low min v(xdut.xn) from=300n to=1200n
.meas tran top_plate_excursion_mv param='1000*max(max(xp_high,xn_high)-vdd,-min(xp_low,xn_low))'
.end
