Sutor testmode: bias read at atb and the unity-gain test loop
* ==============================================================================
* testmode.sp         Bias read and test-loop phase margin, mode 11
* ==============================================================================
* The blocks are joined as in sutor_sh. In mode 11 the logic's outputs are static
* apart from the common-mode refresh phases, so ideal sources of the bench drive
* the switch gates in that state. Both reads are active in this mode, so one
* transient gives the bias read and the operating point of the test loop.
.include ../ip/sh_bias.spice
.include ../ip/sh_ota.spice
.include ../ip/sh_cmfb.spice
.include ../ip/sh_flip.spice
.include ../ip/sh_testmux.spice

.param vdd=1.2 vddd=1.2

* ------------------------------------------------------------------------------
* Supplies, common mode, inputs
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 10
vinp inp_src 0 {vdd/2}
vinn inn_src 0 {vdd/2}
rinp inp_src inp 50
rinn inn_src inn 50

* ------------------------------------------------------------------------------
* Gates, hold phase then mode 11
* ------------------------------------------------------------------------------
* The run starts in the hold phase of normal mode, where only the OTA inputs and
* the control gates float, so its operating point converges. Started in mode 11,
* with the unity-gain loop and both common-mode loops to solve at once, it fell
* back to a transient operating point. S3 opens at 1 ns and the test switches
* close at 1.5 ns. The dc values of the refresh phases close the refresh
* switches for the operating point, so no capacitor plate of the loops floats.
vph1   ph1   0 0
vph1b  ph1b  0 {vddd}
vph1e  ph1e  0 0
vph1eb ph1eb 0 {vddd}
vph2   ph2   0 pwl(0 {vddd} 1n {vddd} 1.125n 0)
vph2b  ph2b  0 pwl(0 0 1n 0 1.125n {vddd})
vtmu   tmu   0 pwl(0 0 1.5n 0 1.625n {vddd})
vtmub  tmub  0 pwl(0 {vddd} 1.5n {vddd} 1.625n 0)
vtmo   tmo   0 pwl(0 0 1.5n 0 1.625n {vddd})
vtmob  tmob  0 pwl(0 {vddd} 1.5n {vddd} 1.625n 0)
vtmb   tmb   0 pwl(0 0 1.5n 0 1.625n {vddd})
vtmbb  tmbb  0 pwl(0 {vddd} 1.5n {vddd} 1.625n 0)
vcp1   cp1   0 dc 0 pulse(0 {vddd} 0.7n 0.125n 0.125n 48.75n 100n)
vcp1b  cp1b  0 dc {vddd} pulse({vddd} 0 0.7n 0.125n 0.125n 48.75n 100n)
vcp2   cp2   0 dc {vddd} pulse(0 {vddd} 50.7n 0.125n 0.125n 48.75n 100n)
vcp2b  cp2b  0 dc 0 pulse({vddd} 0 50.7n 0.125n 0.125n 48.75n 100n)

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
* Blocks as in sutor_sh, with the loop broken at the OTA inputs
* ------------------------------------------------------------------------------
xbias vdda 0 nb1 nb2 pcm ncm vcmi ibt sh_bias
xota  vdda 0 xp_amp xn_amp outp outn o1p o1n ctl1_amp ctl2_amp nb1 nb2 ncm sh_ota
xcmfb1 vdda 0 o1p o1n vcmi pcm ctl1 cp1 cp1b cp2 cp2b sh_cmfb
xcmfb2 vdda 0 outp outn cmref ncm ctl2 cp1 cp1b cp2 cp2b sh_cmfb
xflip inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda 0 sh_flip
xmux  outp outn xp xn atp atn ibt atb vcm vcmi cmref tmu tmub tmo tmob tmb tmbb vdda 0
+     sh_testmux

vbreakp xp_amp xp dc 0 ac 0
vbreakn xn_amp xn dc 0 ac 0
vbreak1 ctl1_amp ctl1 dc 0
vbreak2 ctl2_amp ctl2 dc 0
iinjectp 0 xp_amp dc 0 ac 0
iinjectn 0 xn_amp dc 0 ac 0

* ------------------------------------------------------------------------------
* Reference current probe
* ------------------------------------------------------------------------------
* A copy of the core resistor xrb, driven by the same voltage outside the block,
* carries the core current at every corner.
bsense sense 0 v = v(xbias.sr)
vsense sense sense_r 0
xsense sense_r 0 0 rppd w=1u l=31u b=0

* ------------------------------------------------------------------------------
* Holds of the common-mode loops for the small-signal run
* ------------------------------------------------------------------------------
* Open (1e15 ohm) in the transient. For the operating point each control gate
* gets 1 Gohm beside its sensing capacitors and to a level that the transient
* settled to.
vhold1 hold1 0 0.57
vhold2 hold2 0 0.53
rhold1 hold1 ctl1_amp 1e15 noisy=0
rhold2 hold2 ctl2_amp 1e15 noisy=0
rbeside1p o1p ctl1_amp 1e15 noisy=0
rbeside1n o1n ctl1_amp 1e15 noisy=0
rbeside2p outp ctl2_amp 1e15 noisy=0
rbeside2n outn ctl2_amp 1e15 noisy=0

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
.ic v(ctl1)=0.57 v(ctl2)=0.53 v(xp)=0.65 v(xn)=0.65 v(atp)=0.65 v(atn)=0.65

.tran 0.1n 1000n 0 1n
.control
save i(vatb) i(vsense) v(o1p) v(o1n) v(outp) v(outn) v(ctl1_amp) v(ctl2_amp)
save v(xp) v(xn) v(xp_amp) v(xn_amp) i(vbreakp) i(vbreakn) v(ph1b)
run

* ------------------------------------------------------------------------------
* Bias read over the last period
* ------------------------------------------------------------------------------
let read_ua = 1e6 * i(vatb)
let core_ua = 1e6 * i(vsense)
meas tran bias_ua avg read_ua from=900n to=1000n
meas tran iref_ua avg core_ua from=900n to=1000n
let copy_error_pct = 100 * abs(bias_ua / (iref_ua / 2) - 1)
print bias_ua iref_ua copy_error_pct

* ------------------------------------------------------------------------------
* Holds at the settled levels
* ------------------------------------------------------------------------------
meas tran o1_p find v(o1p) at=998n
meas tran o1_n find v(o1n) at=998n
meas tran out_p find v(outp) at=998n
meas tran out_n find v(outn) at=998n
meas tran ctl1_settled find v(ctl1_amp) at=998n
meas tran ctl2_settled find v(ctl2_amp) at=998n
let o1_target = (o1_p + o1_n) / 2
let out_target = (out_p + out_n) / 2
let hold1_level = 3 * ctl1_settled - 2 * o1_target
let hold2_level = 3 * ctl2_settled - 2 * out_target
set o1_settled = "$&o1_target"
set out_settled = "$&out_target"
set hold1 = "$&hold1_level"
set hold2 = "$&hold2_level"

* Mode 11 and the holds for the operating points
meas tran vddd_level find v(ph1b) at=10n
alter vph2 dc = 0
alter vph2b dc = $&vddd_level
alter vtmu dc = $&vddd_level
alter vtmub dc = 0
alter vtmo dc = $&vddd_level
alter vtmob dc = 0
alter vtmb dc = $&vddd_level
alter vtmbb dc = 0
alter rhold1 = 1e9
alter rhold2 = 1e9
alter rbeside1p = 1e9
alter rbeside1n = 1e9
alter rbeside2p = 1e9
alter rbeside2n = 1e9

* The off switches' leakage moves the held nodes, so the levels are corrected
* from the common-mode errors of trial operating points.
repeat 4
  alter vhold1 dc = $hold1
  alter vhold2 dc = $hold2
  op
  let next_1 = $hold1 - 2 * ($o1_settled - (v(o1p) + v(o1n)) / 2)
  let next_2 = $hold2 - 2 * ($out_settled - (v(outp) + v(outn)) / 2)
  set hold1 = "$&next_1"
  set hold2 = "$&next_2"
end
alter vhold1 dc = $hold1
alter vhold2 dc = $hold2
op
let o1_shift = abs((v(o1p) + v(o1n)) / 2 - $o1_settled)
let out_shift = abs((v(outp) + v(outn)) / 2 - $out_settled)
let op_check_mv = 1000 * o1_shift
if out_shift > o1_shift
  let op_check_mv = 1000 * out_shift
end
print op_check_mv

* ------------------------------------------------------------------------------
* Unity-gain test loop, Middlebrook's combined method
* ------------------------------------------------------------------------------
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
alter @vbreakn[acphase] = 180
ac dec 40 1k 10g
let voltage_ratio = -(v(xp) - v(xn)) / (v(xp_amp) - v(xn_amp))
set voltage_plot = $curplot
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
alter @iinjectn[acphase] = 180
ac dec 40 1k 10g
let current_ratio = (i(vbreakp) - i(vbreakn)) / (1 - i(vbreakp) + i(vbreakn))
let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity when magnitude=0 fall=1
meas ac phase_unity find phase at=$&unity
let pm_deg = 180 + phase_unity
print pm_deg
.endc
.end
