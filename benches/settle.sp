Sutor settle: 0.05 % settling of a 1 V held step, up and down
* ==============================================================================
* settle.sp           Settling of a 1 V differential step
* ==============================================================================
.include conditions.inc

* ------------------------------------------------------------------------------
* Clocks with two extended holds
* ------------------------------------------------------------------------------
* The run starts inside a hold phase that lasts until 99.5 ns, as in clocks.inc.
* The sixth and seventh holds last over 400 ns, so that each step's final value
* is read 400 ns after its hold starts.
vck1 ck1_src 0 pwl(0 0 100.5n 0 100.625n {vddd} 149.375n {vddd} 149.5n 0 200.5n 0
+ 200.625n {vddd} 249.375n {vddd} 249.5n 0 300.5n 0 300.625n {vddd} 349.375n {vddd}
+ 349.5n 0 400.5n 0 400.625n {vddd} 449.375n {vddd} 449.5n 0 500.5n 0 500.625n {vddd}
+ 549.375n {vddd} 549.5n 0 1001.625n 0 1001.75n {vddd} 1050.5n {vddd} 1050.625n 0)
vck2 ck2_src 0 pwl(0 {vddd} 99.375n {vddd} 99.5n 0 150.5n 0
+ 150.625n {vddd} 199.375n {vddd} 199.5n 0 250.5n 0 250.625n {vddd} 299.375n {vddd}
+ 299.5n 0 350.5n 0 350.625n {vddd} 399.375n {vddd} 399.5n 0 450.5n 0 450.625n {vddd}
+ 499.375n {vddd} 499.5n 0 550.5n 0 550.625n {vddd} 1000.5n {vddd} 1000.625n 0
+ 1051.625n 0 1051.75n {vddd} 1600n {vddd} 1600.125n 0)
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100

* ------------------------------------------------------------------------------
* Input, -0.5 V then +0.5 V then -0.5 V differential
* ------------------------------------------------------------------------------
vinp inp_src 0 pwl(0 {vdd/2-0.25} 75n {vdd/2-0.25} 75.1n {vdd/2+0.25}
+ 175n {vdd/2+0.25} 175.1n {vdd/2-0.25} 275n {vdd/2-0.25} 275.1n {vdd/2+0.25}
+ 375n {vdd/2+0.25} 375.1n {vdd/2-0.25} 475n {vdd/2-0.25} 475.1n {vdd/2+0.25}
+ 800n {vdd/2+0.25} 800.1n {vdd/2-0.25})
vinn inn_src 0 pwl(0 {vdd/2+0.25} 75n {vdd/2+0.25} 75.1n {vdd/2-0.25}
+ 175n {vdd/2-0.25} 175.1n {vdd/2+0.25} 275n {vdd/2+0.25} 275.1n {vdd/2-0.25}
+ 375n {vdd/2-0.25} 375.1n {vdd/2+0.25} 475n {vdd/2+0.25} 475.1n {vdd/2-0.25}
+ 800n {vdd/2-0.25} 800.1n {vdd/2+0.25})

* ------------------------------------------------------------------------------
* Run and settling times
* ------------------------------------------------------------------------------
* The largest step is 0.1 ns. With 1 ns the integration error of the ringing
* after the slew moved the last band crossing 4.6 ns late at tt, and 0.05 ns
* gives the same time as 0.1 ns within 3 ps.
.tran 0.1n 1500n 0 0.1n
.control
save v(outp) v(outn) v(ck2) v(vddd)
run
let vdiff = v(outp) - v(outn)
meas tran supply find v(vddd) at=10n
let half = supply / 2
meas tran edge_up when v(ck2)=half rise=5
meas tran edge_down when v(ck2)=half rise=6
let up_end = edge_up + 400n
let down_end = edge_down + 400n
meas tran final_up find vdiff at=$&up_end
meas tran final_down find vdiff at=$&down_end
let error_up = abs(vdiff - final_up)
let error_down = abs(vdiff - final_down)
let up_stop = up_end - 1n
let down_stop = down_end - 1n
meas tran leave_up when error_up=0.5m cross=last from=$&edge_up to=$&up_stop
meas tran leave_down when error_down=0.5m cross=last from=$&edge_down to=$&down_stop
let t_up_ns = (leave_up - edge_up) * 1e9
let t_down_ns = (leave_down - edge_down) * 1e9
let t_settle_ns = t_up_ns
if t_down_ns > t_up_ns
  let t_settle_ns = t_down_ns
end
print final_up final_down t_up_ns t_down_ns t_settle_ns

* Waveform for the datasheet's settling plot
wrdata settle_wave.txt vdiff
.endc
.end
