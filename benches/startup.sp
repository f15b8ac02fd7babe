Sutor startup: bias start-up from zero supply and zero node voltages
* ==============================================================================
* startup.sp          Bias start-up under a supply ramp, clocks running
* ==============================================================================
* The analog blocks are joined as in sutor_sh, and ideal sources of the bench
* drive the switch gates with the phases of normal operation, scaled by the
* ramping logic supply. With the logic's cells in the deck a 20 us run takes
* over ten CPU-minutes, and the bias block has no input from the logic.
.include ../ip/sh_bias.spice
.include ../ip/sh_ota.spice
.include ../ip/sh_cmfb.spice
.include ../ip/sh_flip.spice
.include ../ip/sh_testmux.spice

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
* Switch phases of normal operation
* ------------------------------------------------------------------------------
vck1_shape ck1_shape 0 pulse(0 1 0.7n 0.125n 0.125n 48.75n 100n)
vck2_shape ck2_shape 0 pulse(0 1 50.7n 0.125n 0.125n 48.75n 100n)
bph1 ph1 0 v = v(vddd) * v(ck1_shape)
bph1b ph1b 0 v = v(vddd) * (1 - v(ck1_shape))
bph1e ph1e 0 v = v(vddd) * v(ck1_shape)
bph1eb ph1eb 0 v = v(vddd) * (1 - v(ck1_shape))
bph2 ph2 0 v = v(vddd) * v(ck2_shape)
bph2b ph2b 0 v = v(vddd) * (1 - v(ck2_shape))
bcp1 cp1 0 v = v(vddd) * v(ck1_shape)
bcp1b cp1b 0 v = v(vddd) * (1 - v(ck1_shape))
bcp2 cp2 0 v = v(vddd) * v(ck2_shape)
bcp2b cp2b 0 v = v(vddd) * (1 - v(ck2_shape))
vtmu tmu 0 0
btmub tmub 0 v = v(vddd)
vtmo tmo 0 0
btmob tmob 0 v = v(vddd)
vtmb tmb 0 0
btmbb tmbb 0 v = v(vddd)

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
* Blocks as in sutor_sh
* ------------------------------------------------------------------------------
xbias vdda 0 nb1 nb2 pcm ncm vcmi ibt sh_bias
xota  vdda 0 xp xn outp outn o1p o1n ctl1 ctl2 nb1 nb2 sh_ota
xcmfb1 vdda 0 o1p o1n vcmi pcm ctl1 cp1 cp1b cp2 cp2b sh_cmfb
xcmfb2 vdda 0 outp outn cmref ncm ctl2 cp1 cp1b cp2 cp2b sh_cmfb
xflip inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda 0 sh_flip
xmux  outp outn xp xn atp atn ibt atb vcm vcmi cmref tmu tmub tmo tmob tmb tmbb vdda 0
+     sh_testmux

* ------------------------------------------------------------------------------
* Reference current probe
* ------------------------------------------------------------------------------
* The core current flows through xrb alone. A copy of that resistor, driven by
* the same voltage outside the block, carries the same current at every corner
* and temperature without a probe inside the block.
bsense sense 0 v = v(xbias.sr)
vsense sense sense_r 0
xsense sense_r 0 0 rppd w=1u l=31u b=0

* The run stops at 20 us, where the final current is read. A final current
* below half of the 20 uA stated in sh_bias means the core did not start, and
* the figure is then left unprinted.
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
  echo "startup: final reference current $&iref_final_ua uA, below 10 uA"
end
.endc
.end
