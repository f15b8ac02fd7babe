Sutor offset: offset read through the test mode against the internal offset
* ==============================================================================
* offset.sp           Offset read in mode 01 and internal offset, one sample
* ==============================================================================
* The blocks are joined as in sutor_sh. The logic's outputs are static in mode 01
* apart from the common-mode refresh phases, so ideal sources of the bench drive
* the switch gates in that state; the run then stays short enough for twenty
* mismatch samples a corner.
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
* Gates in mode 01
* ------------------------------------------------------------------------------
* For the operating point of the internal offset the switches take the hold
* state (S3 and the refresh phase closed, so no plate floats) with tmu and tmo
* open; the refresh sources carry it in their dc values, the rest is altered.
vph1   ph1   0 0
vph1b  ph1b  0 {vddd}
vph1e  ph1e  0 0
vph1eb ph1eb 0 {vddd}
vph2   ph2   0 0
vph2b  ph2b  0 {vddd}
vtmu   tmu   0 {vddd}
vtmub  tmub  0 0
vtmo   tmo   0 {vddd}
vtmob  tmob  0 0
vtmb   tmb   0 0
vtmbb  tmbb  0 {vddd}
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
* Applied input and holds for the internal offset
* ------------------------------------------------------------------------------
* Disconnected (1e15 ohm) during the read. For the operating points a
* differential input vdiff is applied around vcmi through 1 kohm, and the control
* gates are held, with 1 Gohm beside their sensing capacitors, at the levels that
* the loops settled to.
vdiff diff 0 0
bapplyp applyp 0 v = v(vcmi) + v(diff) / 2
bapplyn applyn 0 v = v(vcmi) - v(diff) / 2
rapplyp applyp xp 1e15
rapplyn applyn xn 1e15
vhold1 hold1 0 0.57
vhold2 hold2 0 0.53
rhold1 hold1 ctl1 1e15 noisy=0
rhold2 hold2 ctl2 1e15 noisy=0
rbeside1p o1p ctl1 1e15 noisy=0
rbeside1n o1n ctl1 1e15 noisy=0
rbeside2p outp ctl2 1e15 noisy=0
rbeside2n outn ctl2 1e15 noisy=0

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* Near the settled levels of mode 01, so the run can stay short.
.ic v(ctl1)=0.57 v(ctl2)=0.53 v(xp)=0.65 v(xn)=0.65 v(outp)=0.65 v(outn)=0.65
+   v(atp)=0.65 v(atn)=0.65

.tran 0.1n 1000n 0 1n
.control
save v(atp) v(atn) v(xp) v(xn) v(outp) v(outn) v(o1p) v(o1n) v(ctl1) v(ctl2) v(ph1b)
run

* ------------------------------------------------------------------------------
* Read at the pads, over the last period
* ------------------------------------------------------------------------------
let pads = v(atp) - v(atn)
meas tran read_volts avg pads from=900n to=1000n
meas tran o1_p find v(o1p) at=998n
meas tran o1_n find v(o1n) at=998n
meas tran out_p find v(outp) at=998n
meas tran out_n find v(outn) at=998n
meas tran ctl1_settled find v(ctl1) at=998n
meas tran ctl2_settled find v(ctl2) at=998n
let hold1_level = 3 * ctl1_settled - (o1_p + o1_n)
let hold2_level = 3 * ctl2_settled - (out_p + out_n)
meas tran vddd_level find v(ph1b) at=10n
let read_mv = 1000 * read_volts
print read_mv
set read_level = "$&read_mv"

* ------------------------------------------------------------------------------
* Internal offset, outputs nulled
* ------------------------------------------------------------------------------
* A servo of high gain in one operating point can land on a railed solution, so
* the null is found by Newton steps on the applied input instead. The read lies
* within microvolts of the null, so the first step starts in the linear range.
alter vtmu dc = 0
alter vph2 dc = $&vddd_level
alter vph2b dc = 0
alter vtmub dc = $&vddd_level
alter vtmo dc = 0
alter vtmob dc = $&vddd_level
alter vhold1 dc = $&hold1_level
alter vhold2 dc = $&hold2_level
alter rapplyp = 1k
alter rapplyn = 1k
alter rhold1 = 1e9
alter rhold2 = 1e9
alter rbeside1p = 1e9
alter rbeside1n = 1e9
alter rbeside2p = 1e9
alter rbeside2n = 1e9

* Values pass between the plots of the operating points as shell variables.
set applied = $read_level
repeat 4
  let first_volts = ($applied) / 1000
  set first = "$&first_volts"
  alter vdiff dc = $first
  op
  let out_volts = v(outp) - v(outn)
  set out_first = "$&out_volts"
  let second_volts = ($first) + 5e-6
  set second = "$&second_volts"
  alter vdiff dc = $second
  op
  let slope_volts = (v(outp) - v(outn) - ($out_first)) / 5e-6
  let next_mv = 1000 * (($first) - ($out_first) / slope_volts)
  set applied = "$&next_mv"
  set slope = "$&slope_volts"
end
let final_volts = ($applied) / 1000
set final = "$&final_volts"
alter vdiff dc = $final
op
let vos_mv = 1000 * (v(xp) - v(xn))
let residue_mv = 1000 * (v(outp) - v(outn))
let gain_at_null = $slope
print vos_mv residue_mv gain_at_null

* A null that the steps did not reach leaves no figure.
if abs(residue_mv) < 1
  let read_error_mv = abs($read_level - vos_mv)
  print read_error_mv
else
  echo "offset: no null found, residue $&residue_mv mV"
end
.endc
.end
