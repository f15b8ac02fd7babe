* ==============================================================================
* hold.inc            Hold configuration with loop-breaking points
* ==============================================================================
* The blocks are joined exactly as in sutor_sh, with a 0 V source in series with
* each OTA input and each common-mode control gate. In a transient these are wires.
* For the small-signal runs they carry the injection, and the floating nodes are
* held through 1 Gohm at the values that the transient settled to.
.include ../ip/sh_ctrl.spice
.include ../ip/sh_bias.spice
.include ../ip/sh_ota.spice
.include ../ip/sh_cmfb.spice
.include ../ip/sh_flip.spice
.include ../ip/sh_testmux.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2
.param tm0_level=0 tm1_level=0 reset_ns=150

* ------------------------------------------------------------------------------
* Supplies, common mode, inputs
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 10
vinp inp_src 0 {vdd/2}
vinn inn_src 0 {vdd/2}
rinp inp_src inp 50
rinn inn_src inn 50

* ------------------------------------------------------------------------------
* Clocks, reset and test pins
* ------------------------------------------------------------------------------
* The dc values set the static hold state (ck2 high, reset asserted) for .op,
* .ac and .noise. The waveforms start in the same state, as in clocks.inc.
vck1 ck1_src 0 dc 0 pulse(0 {vddd} 100.5n 0.125n 0.125n 48.75n 100n)
vck2 ck2_src 0 dc {vddd} pulse({vddd} 0 99.375n 0.125n 0.125n 51n 100n)
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100
vrst rst_src 0 dc 0 pwl(0 0 {reset_ns*1n} 0 {reset_ns*1n+0.125n} {vddd})
rrst rst_src rst_n 100
vtm0 tm0_src 0 {tm0_level*vddd}
vtm1 tm1_src 0 {tm1_level*vddd}
rtm0 tm0_src tm0 100
rtm1 tm1_src tm1 100

* ------------------------------------------------------------------------------
* Loads and tester
* ------------------------------------------------------------------------------
cloadp outp 0 1p
cloadn outn 0 1p
rpadp atp 0 1meg
cpadp atp 0 20p
rpadn atn 0 1meg
cpadn atn 0 20p
vatb atb_src 0 0.6
ratb atb_src atb 100

* ------------------------------------------------------------------------------
* Blocks as in sutor_sh
* ------------------------------------------------------------------------------
xctrl vddd 0 ck1 ck2 tm0 tm1 rst_n ph1 ph1b ph1e ph1eb ph2 ph2b cp1 cp1b cp2 cp2b
+     tmu tmub tmo tmob tmb tmbb sh_ctrl
xbias vdda 0 nb1 nb2 pcm ncm vcmi ibt sh_bias
xota  vdda 0 xp_amp xn_amp outp outn o1p o1n ctl1_amp ctl2_amp nb1 nb2 ph1 ph1b sh_ota
xcmfb1 vdda 0 o1p o1n vcmi pcm ctl1 cp1 cp1b cp2 cp2b sh_cmfb
xcmfb2 vdda 0 outp outn cmref ncm ctl2 cp1 cp1b cp2 cp2b sh_cmfb
xflip inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda 0 sh_flip
xmux  outp outn xp xn atp atn ibt atb vcm vcmi cmref tmu tmub tmo tmob tmb tmbb vdda 0
+     sh_testmux

* ------------------------------------------------------------------------------
* Breaking points
* ------------------------------------------------------------------------------
* Each point takes a voltage source in series and a current source into the
* amplifier side, for the two runs of Middlebrook's combined method. Plain voltage
* injection reads a floor of about 0 dB above 1 GHz at the control gates, whose
* impedance is no higher than that of the sensing capacitors.
vbreakp xp_amp xp dc 0 ac 0
vbreakn xn_amp xn dc 0 ac 0
vbreak1 ctl1_amp ctl1 dc 0 ac 0
vbreak2 ctl2_amp ctl2 dc 0 ac 0
iinjectp 0 xp_amp dc 0 ac 0
iinjectn 0 xn_amp dc 0 ac 0
iinject1 0 ctl1_amp dc 0 ac 0
iinject2 0 ctl2_amp dc 0 ac 0

* ------------------------------------------------------------------------------
* DC holds for the small-signal runs
* ------------------------------------------------------------------------------
* Every capacitor in the three loops gets a 1 Gohm path beside it, so each loop is
* closed at DC as it is through its capacitors, and the holds only set levels. A
* node held open-loop would rail on the smallest error of its held level. 1 Tohm
* loses to the off switches' leakage; 1 Gohm puts the pole under 200 Hz, and
* noisy=0 keeps these bench resistors out of the noise sum.
vholdp holdp 0 0.65
vholdn holdn 0 0.65
vhold1 hold1 0 0.57
vhold2 hold2 0 0.53
rholdp holdp xp_amp 1e9 noisy=0
rholdn holdn xn_amp 1e9 noisy=0
rhold1 hold1 ctl1_amp 1e9 noisy=0
rhold2 hold2 ctl2_amp 1e9 noisy=0
rbesidep outn xp_amp 1e9 noisy=0
rbesiden outp xn_amp 1e9 noisy=0
rbeside1p o1p ctl1_amp 1e9 noisy=0
rbeside1n o1n ctl1_amp 1e9 noisy=0
rbeside2p outp ctl2_amp 1e9 noisy=0
rbeside2n outn ctl2_amp 1e9 noisy=0

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* As in the whole-circuit benches, the top plates and the control gates are
* joined for the operating point to vcmi and to the steady state of each
* switched-capacitor loop, and released at 0.2 ns. The operating points after
* the transient keep these switches open.
.model start_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
vstart start 0 pwl(0 1 0.2n 1 0.3n 0)
bstart1 start1 0 v = (v(o1p) + v(o1n)) / 2 - v(vcmi) + v(pcm)
bstart2 start2 0 v = (v(outp) + v(outn)) / 2 - v(cmref) + v(ncm)
sstart1 start1 ctl1 start 0 start_switch
sstart2 start2 ctl2 start 0 start_switch
sstartp vcmi xp start 0 start_switch
sstartn vcmi xn start 0 start_switch

* The ck2 gating latch is opaque while ck2 is high, so its state is set to the
* enable that reset gives it.
.nodeset v(xctrl.xgate_ck2.int_gate)={vddd} v(xctrl.xgate_ck2.net1)=0
