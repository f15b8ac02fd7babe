* ==============================================================================
* hold_settle.inc     Settled levels and DC holds, shared control steps
* ==============================================================================
* Runs inside .control after 'run'. It reads the state 1 ns before the sixth hold
* ends, then sets the DC holds so that the operating point lands on it. The off
* switches' leakage moves the held nodes, so the hold levels are corrected from
* the common-mode errors of up to 24 trial operating points. Levels pass between
* plots as shell variables, because each analysis starts a new plot.

* Start switches open for every operating point
alter vstart dc = 0

* Settled levels
meas tran xp_settled find v(xp_amp) at=598.5n
meas tran xn_settled find v(xn_amp) at=598.5n
meas tran outp_settled find v(outp) at=598.5n
meas tran outn_settled find v(outn) at=598.5n
meas tran o1p_settled find v(o1p) at=598.5n
meas tran o1n_settled find v(o1n) at=598.5n
meas tran ctl1_settled find v(ctl1_amp) at=598.5n
meas tran ctl2_settled find v(ctl2_amp) at=598.5n
meas tran tail_settled find v(xota.t1) at=598.5n

* ------------------------------------------------------------------------------
* Targets and first hold levels
* ------------------------------------------------------------------------------
let x_settled = (xp_settled + xn_settled) / 2
let o1_settled = (o1p_settled + o1n_settled) / 2
let out_settled = (outp_settled + outn_settled) / 2
let holdp_level = 2 * xp_settled - outn_settled
let holdn_level = 2 * xn_settled - outp_settled
let hold1_level = 3 * ctl1_settled - 2 * o1_settled
let hold2_level = 3 * ctl2_settled - 2 * out_settled
set x_target = "$&x_settled"
set o1_target = "$&o1_settled"
set out_target = "$&out_settled"
set tail_target = "$&tail_settled"
set holdp = "$&holdp_level"
set holdn = "$&holdn_level"
set hold1 = "$&hold1_level"
set hold2 = "$&hold2_level"

* ------------------------------------------------------------------------------
* Trial operating points
* ------------------------------------------------------------------------------
* Each correction moves the inputs' level by only a part of the rule's step
* where the holds' divider is weak, so the steps go on until every level is
* within 0.1 mV.
repeat 24
  alter vholdp dc = $holdp
  alter vholdn dc = $holdn
  alter vhold1 dc = $hold1
  alter vhold2 dc = $hold2
  op
  let x_error = $x_target - (v(xp_amp) + v(xn_amp)) / 2
  let o1_error = $o1_target - (v(o1p) + v(o1n)) / 2
  let out_error = $out_target - (v(outp) + v(outn)) / 2
  if abs(x_error) < 1e-4 & abs(o1_error) < 1e-4 & abs(out_error) < 1e-4
    break
  end
  let next_p = $holdp + 2 * x_error
  let next_n = $holdn + 2 * x_error
  let next_1 = $hold1 - 2 * o1_error
  let next_2 = $hold2 - 2 * out_error
  set holdp = "$&next_p"
  set holdn = "$&next_n"
  set hold1 = "$&next_1"
  set hold2 = "$&next_2"
end

* ------------------------------------------------------------------------------
* Operating point and its check
* ------------------------------------------------------------------------------
alter vholdp dc = $holdp
alter vholdn dc = $holdn
alter vhold1 dc = $hold1
alter vhold2 dc = $hold2
op
let o1_shift_mv = 1000 * abs((v(o1p) + v(o1n)) / 2 - $o1_target)
let out_shift_mv = 1000 * abs((v(outp) + v(outn)) / 2 - $out_target)
let tail_shift_mv = 1000 * abs(v(xota.t1) - $tail_target)
print o1_shift_mv out_shift_mv tail_shift_mv
let op_check_mv = o1_shift_mv
if out_shift_mv > op_check_mv
  let op_check_mv = out_shift_mv
end
if tail_shift_mv > op_check_mv
  let op_check_mv = tail_shift_mv
end
print op_check_mv
