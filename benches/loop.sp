Sutor loop: phase margins of the hold-phase loops
* ==============================================================================
* loop.sp             Differential and common-mode loop gains in hold
* ==============================================================================
.include hold.inc

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(xp) v(xn) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(ctl1) v(ctl2) v(xota.t1)
save i(vbreakp) i(vbreakn) i(vbreak1) i(vbreak2) v(vcm) v(vcmi)
run
meas tran vcm_settled find v(vcm) at=598.5n
meas tran vcmi_settled find v(vcmi) at=598.5n
set vcm_level = "$&vcm_settled"
set vcmi_level = "$&vcmi_settled"
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Common-mode levels
* ------------------------------------------------------------------------------
* Each loop rests where its sensed level meets its reference, vcmi for the first
* stage and vcm for the outputs. The first stage sits below vcmi by design.
let o1_cm_error_mv = 1000 * ($o1_target - $vcmi_level)
let out_cm_error_mv = 1000 * abs($out_target - $vcm_level)
print o1_cm_error_mv out_cm_error_mv

* ------------------------------------------------------------------------------
* Differential loop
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
meas ac unity_dm when magnitude=0 fall=1
meas ac phase_dm find phase at=$&unity_dm
* cph can unwrap a whole turn away near a notch, so the margin is taken as
* the principal angle at the crossing.
let pm_deg = 180 + phase_dm
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
print pm_deg

* Loop gain for the datasheet's plot
wrdata loop_gain.txt magnitude phase
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0

* ------------------------------------------------------------------------------
* First-stage common-mode loop
* ------------------------------------------------------------------------------
alter @vbreak1[acmag] = 1
ac dec 40 1k 10g
let voltage_ratio = -v(ctl1) / v(ctl1_amp)
set voltage_plot = $curplot
alter @vbreak1[acmag] = 0
alter @iinject1[acmag] = 1
ac dec 40 1k 10g
let current_ratio = i(vbreak1) / (1 - i(vbreak1))
let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_cm1 when magnitude=0 fall=1
meas ac phase_cm1 find phase at=$&unity_cm1
let cm1_pm_deg = 180 + phase_cm1
let cm1_pm_deg = cm1_pm_deg - 360 * floor((cm1_pm_deg + 180) / 360)
print cm1_pm_deg
set cm1_margin = "$&cm1_pm_deg"
alter @iinject1[acmag] = 0

* ------------------------------------------------------------------------------
* Output common-mode loop
* ------------------------------------------------------------------------------
alter @vbreak2[acmag] = 1
ac dec 40 1k 10g
let voltage_ratio = -v(ctl2) / v(ctl2_amp)
set voltage_plot = $curplot
alter @vbreak2[acmag] = 0
alter @iinject2[acmag] = 1
ac dec 40 1k 10g
let current_ratio = i(vbreak2) / (1 - i(vbreak2))
let gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let magnitude = db(gain)
let phase = 180 / pi * cph(gain)
meas ac unity_cm2 when magnitude=0 fall=1
meas ac phase_cm2 find phase at=$&unity_cm2
let cm2_pm_deg = 180 + phase_cm2
let cm2_pm_deg = cm2_pm_deg - 360 * floor((cm2_pm_deg + 180) / 360)
print cm2_pm_deg
let cm_pm_deg = cm2_pm_deg
if $cm1_margin < cm2_pm_deg
  let cm_pm_deg = $cm1_margin
end
print cm_pm_deg
.endc
.end
