Sutor power: average supply power in normal operation
* ==============================================================================
* power.sp            Average power from vdda and vddd, sine input
* ==============================================================================
.include conditions.inc
.include clocks.inc

* ------------------------------------------------------------------------------
* Input, as in the SFDR bench
* ------------------------------------------------------------------------------
vinp inp_src 0 sin({vdd/2} 0.225 781.25k)
vinn inn_src 0 sin({vdd/2} -0.225 781.25k)

* ------------------------------------------------------------------------------
* Run, start-up and 10 periods
* ------------------------------------------------------------------------------
* Reset ends at 150 ns and the common-mode loops start near their levels, so
* 10 periods from 500 ns are normal operation.
.tran 0.1n 1500n 0 1n
.control
save i(vdda) i(vddd) v(vdda) v(vddd)
run
let analog_power = -v(vdda) * i(vdda)
let logic_power = -v(vddd) * i(vddd)
meas tran analog_avg avg analog_power from=500n to=1500n
meas tran logic_avg avg logic_power from=500n to=1500n
let analog_mw = 1000 * analog_avg
let logic_mw = 1000 * logic_avg
let p_mw = analog_mw + logic_mw
print analog_mw logic_mw p_mw
.endc
.end
