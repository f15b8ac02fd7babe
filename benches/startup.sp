Sutor startup: bias start-up from zero supply and zero node voltages
* ==============================================================================
* startup.sp          Bias start-up under a supply ramp, whole circuit
* ==============================================================================
.include ../ip/sutor_sh.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2 ramp_us=1

* ------------------------------------------------------------------------------
* Supplies from zero
* ------------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
vddd vddd 0 pwl(0 0 {ramp_us*1u} {vddd})
bvcm vcm_src 0 v = v(vdda) / 2
rvcm vcm_src vcm 10
binp inp_src 0 v = v(vdda) / 2
binn inn_src 0 v = v(vdda) / 2
rinp inp_src inp 50
rinn inn_src inn 50

* ------------------------------------------------------------------------------
* Clocks, test pins and reset
* ------------------------------------------------------------------------------
* The clocks are held low, because the bias takes nothing from the logic and a
* clocked 20 us run of the whole circuit takes over ten CPU-minutes. Reset stays
* asserted, as a power-on reset would hold it.
rck1 0 ck1 100
rck2 0 ck2 100
rtm0 0 tm0 100
rtm1 0 tm1 100
rrst 0 rst_n 100

* ------------------------------------------------------------------------------
* Loads and tester
* ------------------------------------------------------------------------------
cloadp outp 0 1p
cloadn outn 0 1p
rpadp atp 0 1meg
cpadp atp 0 20p
rpadn atn 0 1meg
cpadn atn 0 20p
vatb atb_src 0 pwl(0 0 {ramp_us*1u} 0.6)
ratb atb_src atb 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut vdda vddd 0 inp inn outp outn vcm ck1 ck2 tm0 tm1 rst_n atp atn atb sutor_sh

* ------------------------------------------------------------------------------
* Reference current probe
* ------------------------------------------------------------------------------
* The core current flows through xrb alone. A copy of that resistor, driven by
* the same voltage outside the block, carries the same current at every corner
* and temperature without a probe inside the block.
bsense sense 0 v = v(xdut.xbias.sr)
vsense sense sense_r 0
xsense sense_r 0 0 rppd w=1u l=31u b=0

* ------------------------------------------------------------------------------
* Run and start-up time
* ------------------------------------------------------------------------------
* Every node starts at 0 V (uic). The run stops at 20 us, where the final current
* is read. A final current below half of the 20 uA stated in sh_bias means the
* core did not start, and the figure is then left unprinted.
.tran 1n 20u 0 5n uic
.control
save i(vsense)
run
let iref_ua = 1e6 * i(vsense)
meas tran iref_final_ua find iref_ua at=20u
let target_ua = 0.9 * iref_final_ua
meas tran t_reach when iref_ua=$&target_ua rise=1
let t_start_us = 1e6 * t_reach
if iref_final_ua > 10
  print t_start_us
else
  echo "startup: final reference current $&iref_final_ua uA, below 10 uA"
end
.endc
.end
