Sutor core_bias: bias block alone, start-up from zero supply
* ==============================================================================
* core_bias.sp        Bias block alone: start-up and reference current
* ==============================================================================
.include ../ip/sh_bias.spice

.param vdd=1.2 ramp_us=1

* ------------------------------------------------------------------------------
* Supply from zero
* ------------------------------------------------------------------------------
vdda vdda 0 pwl(0 0 {ramp_us*1u} {vdd})

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* nb1 and nb2 drive the OTA's tails, so the tails themselves load them. The test
* copy feeds the tester's 0.6 V source through 100 ohm.
xtail1 vdda nb1 0 0 sg13_lv_nmos w={ota_w5} l={ota_l5} ng={ota_ng5}
xtail2 vdda nb2 0 0 sg13_lv_nmos w={ota_w9} l={ota_l9} ng={ota_ng9}
vatb atb_src 0 pwl(0 0 {ramp_us*1u} 0.6)
ratb atb_src ibt 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias vdda 0 nb1 nb2 pcm ncm vcmi ibt sh_bias

* ------------------------------------------------------------------------------
* Reference current probe
* ------------------------------------------------------------------------------
* A copy of xrb outside the block, driven by the voltage across xrb, carries the
* core current at every corner without a probe inside the block.
bsense sense 0 v = v(xbias.sr)
vsense sense sense_r 0
xsense sense_r 0 0 rppd w=1u l=31u b=0

.tran 0.2n 20u 0 2n uic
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
  echo "core_bias: final reference current $&iref_final_ua uA, below 10 uA"
end
.endc
.end
