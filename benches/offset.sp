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

* Values pass between the plots of the operating points as shell variables.
let first_volts = ($read_level) / 1000
set applied = "$&first_volts"
set hold2 = "$&hold2_level"
set output_target = "$&vcm_level"
set slope = 0

* A servo of high gain in one operating point can land on a railed solution, so
* the null is found by Newton steps on the applied input from the read, which
* lies near the null. Each step is limited to 0.2 mV, because from a saturated
* output the slope is small and a full step lands on the other rail. The output
* loop's level is corrected at every step.
repeat 8
  alter vdiff dc = $applied
  alter vhold2 dc = $hold2
  op
  let out_volts = v(outp) - v(outn)
  let output_error = ($output_target) - (v(outp) + v(outn)) / 2
  if abs(out_volts) < 1e-4 & abs(output_error) < 5e-4
    break
  end
  let next_2 = ($hold2) - 2 * output_error
  set hold2 = "$&next_2"
  set out_first = "$&out_volts"
  let second_volts = ($applied) + 5e-6
  set second = "$&second_volts"
  alter vdiff dc = $second
  op
  let slope_volts = (v(outp) - v(outn) - ($out_first)) / 5e-6
  set slope = "$&slope_volts"
  let step_volts = -($out_first) / slope_volts
  if step_volts > 2e-4
    let step_volts = 2e-4
  end
  if step_volts < -2e-4
    let step_volts = -2e-4
  end
  let next_volts = ($applied) + step_volts
  set applied = "$&next_volts"
end
alter vdiff dc = $applied
alter vhold2 dc = $hold2
op
let vos_mv = 1000 * (v(xdut.xp) - v(xdut.xn))
let residue_mv = 1000 * (v(outp) - v(outn))
let output_cm = (v(outp) + v(outn)) / 2
let gain_at_null = ($slope)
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
