Sutor offset: offset read through the test mode against the internal offset
* ==============================================================================
* offset.sp           Offset read in mode 01 and internal offset, one sample
* ==============================================================================
.include conditions.inc
.include clocks.inc

* ------------------------------------------------------------------------------
* Mode 01 from reset
* ------------------------------------------------------------------------------
* Reset is released inside the first hold, so mode 01 starts at the fifth ck1
* edge (500.5 ns), after the reset and test-pin synchronisers. The read is taken
* 1 us later, because the pads' read follows the output common mode, which moves
* from vcm to vcmi in mode 01 at the pace of the output loop (0.24 mV of read
* error at 1 us and 0.04 mV at 1.5 us against 2 us, at ss_cold).
.param tm0_level=1 tm1_level=0 reset_ns=50

vinp inp_src 0 {vdd/2}
vinn inn_src 0 {vdd/2}

* ------------------------------------------------------------------------------
* Applied input and holds for the internal offset
* ------------------------------------------------------------------------------
* Open (1e15 ohm) in the transient. For the operating points the input vdiff is
* applied around vcmi through 1 kohm, and each control gate gets 1 Gohm beside
* its sensing capacitors and to a hold level, so both common-mode loops act.
vdiff diff 0 0
bapplyp applyp 0 v = v(xdut.vcmi) + v(diff) / 2
bapplyn applyn 0 v = v(xdut.vcmi) - v(diff) / 2
rapplyp applyp xdut.xp 1e15
rapplyn applyn xdut.xn 1e15
vhold1 hold1 0 0.57
vhold2 hold2 0 0.53
rhold1 hold1 xdut.ctl1 1e15 noisy=0
rhold2 hold2 xdut.ctl2 1e15 noisy=0
rbeside1p xdut.o1p xdut.ctl1 1e15 noisy=0
rbeside1n xdut.o1n xdut.ctl1 1e15 noisy=0
rbeside2p outp xdut.ctl2 1e15 noisy=0
rbeside2n outn xdut.ctl2 1e15 noisy=0

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* The pads start near the level of mode 01, so that the routes need not charge
* their 20 pF from 0 V once the mode starts.
.ic v(atp)=0.63 v(atn)=0.63

* ------------------------------------------------------------------------------
* Time step and operating points
* ------------------------------------------------------------------------------
* The transient keeps ngspice's default error estimate and a 1 ns largest step.
* A looser estimate (trtol=100, 20 ns steps) took a third of the time, but at a
* ck1 edge of one sample in 80 it stopped with a time step too small (design
* notes 7.15). Every operating point of this circuit needs gmin stepping, so the
* plain Newton start, which always fails here, is skipped (noopiter).
.option noopiter

.tran 0.1n 1500n 0 1n
.control
save v(atp) v(atn) v(outp) v(outn) v(vcm)
save v(xdut.o1p) v(xdut.o1n) v(xdut.ctl1) v(xdut.ctl2) v(xdut.tmu) v(xdut.xp) v(xdut.xn)
run

* ------------------------------------------------------------------------------
* Read at the pads, over the last period
* ------------------------------------------------------------------------------
meas tran test_switch find v(xdut.tmu) at=1499n
if test_switch < 0.6
  echo "offset: the logic did not enter mode 01"
  quit 1
end
let pads = v(atp) - v(atn)
meas tran read_volts avg pads from=1400n to=1500n
let input_diff = v(xdut.xp) - v(xdut.xn)
meas tran input_volts avg input_diff from=1400n to=1500n
meas tran o1_p find v(xdut.o1p) at=1498n
meas tran o1_n find v(xdut.o1n) at=1498n
meas tran out_p find v(outp) at=1498n
meas tran out_n find v(outn) at=1498n
meas tran ctl1_settled find v(xdut.ctl1) at=1498n
meas tran ctl2_settled find v(xdut.ctl2) at=1498n
meas tran vcm_level find v(vcm) at=1498n
let read_mv = 1000 * read_volts
print read_mv
set read_level = "$&read_mv"

* ------------------------------------------------------------------------------
* Internal offset, outputs nulled
* ------------------------------------------------------------------------------
* The operating points use the sources' dc values: ck2 high, ck1 low and reset
* asserted, which is the hold phase of normal mode. The start switches of the
* test conditions stay open. The first-stage loop keeps the level of mode 01.
* The output loop refers to vcm in normal mode, so its level is corrected until
* the outputs rest there.
let hold1_level = 3 * ctl1_settled - (o1_p + o1_n)
let hold2_level = 3 * ctl2_settled - (out_p + out_n)
alter vstart dc = 0
alter vhold1 dc = $&hold1_level
alter rapplyp = 1k
alter rapplyn = 1k
alter rhold1 = 1e9
alter rhold2 = 1e9
alter rbeside1p = 1e9
alter rbeside1n = 1e9
alter rbeside2p = 1e9
alter rbeside2n = 1e9

* Values pass between the plots of the analyses as shell variables.
set applied = "$&input_volts"
set hold2 = "$&hold2_level"
set output_target = "$&vcm_level"
set nulled = 0
set sweep = 1

* A servo of high gain in one operating point can land on a railed solution, so
* the null is found by Newton steps on the applied input and on the output
* loop's level together. The input starts from the OTA's own input difference
* over the read's period, which leaves out the drop in the pad routes and lay
* nearer the null than the read in 55 of 80 samples. The output difference and
* the output loop's error are taken as linear in both. Their four slopes come
* from one dc sweep over four points: the present point, the input 5 uV higher,
* and both with the level 10 mV higher. Only the first point of a sweep starts
* cold; the others start from it. After a sweep each step takes one operating
* point, and the two main slopes are updated from the last two points (secant).
* A step that does not cut both errors by four times, where they are not already
* small, makes the next step sweep again. Each input step is limited to 0.2 mV,
* because from a saturated output the slope is small and a full step lands on
* the other rail, and each level step to 0.3 V.
repeat 8
  if $sweep = 1
    let input_stop = ($applied) + 7.5e-6
    let level_stop = ($hold2) + 1.5e-2
    set input_stop = "$&input_stop"
    set level_stop = "$&level_stop"
    dc vdiff $applied $input_stop 5e-6 vhold2 $hold2 $level_stop 1e-2
    let points = length(v(outp))
    if points <> 4
      echo "offset: the null sweep gave $&points points, not 4"
      quit 1
    end
    let out_volts = v(outp) - v(outn)
    let output_error = ($output_target) - (v(outp) + v(outn)) / 2
    let out_now = out_volts[0]
    let error_now = output_error[0]
    let input_now = v(xdut.xp)[0] - v(xdut.xn)[0]
    let out_input = (out_volts[1] - out_volts[0]) / 5e-6
    let out_level = (out_volts[2] - out_volts[0]) / 1e-2
    let error_input = (output_error[1] - output_error[0]) / 5e-6
    let error_level = (output_error[2] - output_error[0]) / 1e-2
    set out_level = "$&out_level"
    set error_input = "$&error_input"
    set sweep = 0
  else
    alter vdiff dc = $applied
    alter vhold2 dc = $hold2
    op
    let out_now = v(outp) - v(outn)
    let error_now = ($output_target) - (v(outp) + v(outn)) / 2
    let input_now = v(xdut.xp) - v(xdut.xn)
    let input_moved = ($applied) - ($applied_before)
    let level_moved = ($hold2) - ($hold2_before)
    let out_input = $out_input
    let error_level = $error_level
    if abs(input_moved) > 1e-8
      let out_input = (out_now - ($out_before) - ($out_level) * level_moved) / input_moved
    end
    if abs(level_moved) > 1e-5
      let error_level = (error_now - ($error_before) - ($error_input) * input_moved) / level_moved
    end
    if abs(out_now) > 1e-3 & abs(out_now) > abs($out_before) / 4
      set sweep = 1
    end
    if abs(error_now) > 1e-3 & abs(error_now) > abs($error_before) / 4
      set sweep = 1
    end
  end
  set out_input = "$&out_input"
  set error_level = "$&error_level"
  if abs(out_now) < 1e-4 & abs(error_now) < 5e-4
    set nulled = 1
    break
  end
  let determinant = out_input * error_level - ($out_level) * ($error_input)
  let input_step = (($out_level) * error_now - error_level * out_now) / determinant
  let level_step = (($error_input) * out_now - out_input * error_now) / determinant
  if input_step > 2e-4
    let input_step = 2e-4
  end
  if input_step < -2e-4
    let input_step = -2e-4
  end
  if level_step > 0.3
    let level_step = 0.3
  end
  if level_step < -0.3
    let level_step = -0.3
  end
  let next_volts = ($applied) + input_step
  let next_level = ($hold2) + level_step
  set applied_before = "$applied"
  set hold2_before = "$hold2"
  set out_before = "$&out_now"
  set error_before = "$&error_now"
  set applied = "$&next_volts"
  set hold2 = "$&next_level"
end

* The null is read at the last point solved. A search that used all its steps
* ends on one more operating point at the last step's values.
if $nulled = 0
  alter vdiff dc = $applied
  alter vhold2 dc = $hold2
  op
  let out_now = v(outp) - v(outn)
  let error_now = ($output_target) - (v(outp) + v(outn)) / 2
  let input_now = v(xdut.xp) - v(xdut.xn)
end
let vos_mv = 1000 * input_now
let residue_mv = 1000 * out_now
let output_cm = ($output_target) - error_now
let gain_at_null = $out_input
print vos_mv residue_mv gain_at_null output_cm

* A null that the steps did not reach leaves no figure.
if abs(residue_mv) < 1
  let read_error_mv = abs(($read_level) - vos_mv)
  print read_error_mv
else
  echo "offset: no null found, residue $&residue_mv mV"
end
.endc
.end
