Sutor testmode: bias read at atb and the unity-gain test loop
* ==============================================================================
* testmode.sp         Bias read and test-loop phase margin, mode 11
* ==============================================================================
.include hold.inc

* ------------------------------------------------------------------------------
* Mode 11 from reset
* ------------------------------------------------------------------------------
* Reset is released inside the first hold, so mode 11 starts at the fifth ck1
* edge (500.5 ns). Both reads are active in this mode, so one transient gives
* the bias read and the operating point of the test loop.
.param tm0_level=1 tm1_level=1 reset_ns=50

* ------------------------------------------------------------------------------
* Reference current probe
* ------------------------------------------------------------------------------
* A copy of the core resistor xrb, driven by the same voltage outside the block,
* carries the core current at every corner.
bsense sense 0 v = v(xbias.sr)
vsense sense sense_r 0
xsense sense_r 0 0 rppd w=1u l=31u b=0

* ------------------------------------------------------------------------------
* Logic state of mode 11
* ------------------------------------------------------------------------------
* The operating points after the transient are taken in a track phase (ck1 high,
* ck2 low), where the ck1 gating latch and every register's master latch are
* opaque, and are set to mode 11 with reset released (ck1 gate disabled, every
* register holding 1). The nodesets alone do not hold, because ngspice releases
* them after the first step of gmin stepping, whose conductance on every node
* erases the latches. Each latch therefore gets a 1 kohm keeper from its high
* node to vddd and from its low node to ground, open (1e15 ohm) in the
* transient. The keepers carry no current once the latch holds its state, which
* is checked. In the reset state of the first operating point these latches are
* transparent or forced by reset.
.nodeset v(xctrl.xgate_ck1.int_gate)=0 v(xctrl.xgate_ck1.net1)={vddd}
.nodeset v(xctrl.xreg_reset_pipe0.net4)={vddd} v(xctrl.xreg_reset_pipe0.net6)=0
.nodeset v(xctrl.xreg_reset_sync_n.net4)={vddd} v(xctrl.xreg_reset_sync_n.net6)=0
.nodeset v(xctrl.xreg_tm_meta0.net4)={vddd} v(xctrl.xreg_tm_meta0.net6)=0
.nodeset v(xctrl.xreg_tm_meta1.net4)={vddd} v(xctrl.xreg_tm_meta1.net6)=0
.nodeset v(xctrl.xreg_tm_sync0.net4)={vddd} v(xctrl.xreg_tm_sync0.net6)=0
.nodeset v(xctrl.xreg_tm_sync1.net4)={vddd} v(xctrl.xreg_tm_sync1.net6)=0
.nodeset v(xctrl.xreg_mode0.net4)={vddd} v(xctrl.xreg_mode0.net6)=0
.nodeset v(xctrl.xreg_mode1.net4)={vddd} v(xctrl.xreg_mode1.net6)=0
rkeep_gate_ck1_high     vddd xctrl.xgate_ck1.net1            1e15
rkeep_reset_pipe0_high  vddd xctrl.xreg_reset_pipe0.net4     1e15
rkeep_reset_sync_n_high vddd xctrl.xreg_reset_sync_n.net4    1e15
rkeep_tm_meta0_high     vddd xctrl.xreg_tm_meta0.net4        1e15
rkeep_tm_meta1_high     vddd xctrl.xreg_tm_meta1.net4        1e15
rkeep_tm_sync0_high     vddd xctrl.xreg_tm_sync0.net4        1e15
rkeep_tm_sync1_high     vddd xctrl.xreg_tm_sync1.net4        1e15
rkeep_mode0_high        vddd xctrl.xreg_mode0.net4           1e15
rkeep_mode1_high        vddd xctrl.xreg_mode1.net4           1e15
rkeep_gate_ck1_low      0    xctrl.xgate_ck1.int_gate        1e15
rkeep_reset_pipe0_low   0    xctrl.xreg_reset_pipe0.net6     1e15
rkeep_reset_sync_n_low  0    xctrl.xreg_reset_sync_n.net6    1e15
rkeep_tm_meta0_low      0    xctrl.xreg_tm_meta0.net6        1e15
rkeep_tm_meta1_low      0    xctrl.xreg_tm_meta1.net6        1e15
rkeep_tm_sync0_low      0    xctrl.xreg_tm_sync0.net6        1e15
rkeep_tm_sync1_low      0    xctrl.xreg_tm_sync1.net6        1e15
rkeep_mode0_low         0    xctrl.xreg_mode0.net6           1e15
rkeep_mode1_low         0    xctrl.xreg_mode1.net6           1e15

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* The pads start near the output common mode of mode 11, so that the routes need
* not charge their 20 pF from 0 V once the mode starts.
.ic v(atp)=0.65 v(atn)=0.65

.tran 0.1n 1500n 0 1n
.control
save i(vatb) i(vsense) v(o1p) v(o1n) v(outp) v(outn) v(ctl1_amp) v(ctl2_amp)
save v(xp) v(xn) v(xp_amp) v(xn_amp) i(vbreakp) i(vbreakn) v(vddd)
save v(tmu) v(tmo) v(tmb) v(ph1) v(ph2) v(xctrl.xgate_ck1.net1)
save v(xctrl.xreg_reset_pipe0.net4) v(xctrl.xreg_reset_sync_n.net4)
save v(xctrl.xreg_tm_meta0.net4) v(xctrl.xreg_tm_meta1.net4)
save v(xctrl.xreg_tm_sync0.net4) v(xctrl.xreg_tm_sync1.net4)
save v(xctrl.xreg_mode0.net4) v(xctrl.xreg_mode1.net4)
save v(xctrl.xgate_ck1.int_gate) v(xctrl.xreg_reset_pipe0.net6)
save v(xctrl.xreg_reset_sync_n.net6) v(xctrl.xreg_tm_meta0.net6)
save v(xctrl.xreg_tm_meta1.net6) v(xctrl.xreg_tm_sync0.net6)
save v(xctrl.xreg_tm_sync1.net6) v(xctrl.xreg_mode0.net6)
save v(xctrl.xreg_mode1.net6)
run

* ------------------------------------------------------------------------------
* Mode 11 reached
* ------------------------------------------------------------------------------
meas tran vddd_level find v(vddd) at=10n
meas tran tmu_settled find v(tmu) at=1499n
meas tran tmb_settled find v(tmb) at=1499n
if tmu_settled < 0.5 * vddd_level | tmb_settled < 0.5 * vddd_level
  echo "testmode: the logic did not enter mode 11"
  quit 1
end

* ------------------------------------------------------------------------------
* Bias read over the last period
* ------------------------------------------------------------------------------
let read_ua = 1e6 * i(vatb)
let core_ua = 1e6 * i(vsense)
meas tran bias_ua avg read_ua from=1400n to=1500n
meas tran iref_ua avg core_ua from=1400n to=1500n
let copy_error_pct = 100 * abs(bias_ua / (iref_ua / 2) - 1)
print bias_ua iref_ua copy_error_pct

* ------------------------------------------------------------------------------
* Holds at the settled levels
* ------------------------------------------------------------------------------
meas tran o1_p find v(o1p) at=1498n
meas tran o1_n find v(o1n) at=1498n
meas tran out_p find v(outp) at=1498n
meas tran out_n find v(outn) at=1498n
meas tran ctl1_settled find v(ctl1_amp) at=1498n
meas tran ctl2_settled find v(ctl2_amp) at=1498n
let o1_target = (o1_p + o1_n) / 2
let out_target = (out_p + out_n) / 2
let hold1_level = 3 * ctl1_settled - 2 * o1_target
let hold2_level = 3 * ctl2_settled - 2 * out_target
set o1_settled = "$&o1_target"
set out_settled = "$&out_target"
set hold1 = "$&hold1_level"
set hold2 = "$&hold2_level"
set vddd_volts = "$&vddd_level"

* Track phase, reset released, start switches open
alter vck1 dc = $vddd_volts
alter vck2 dc = 0
alter vrst dc = $vddd_volts
alter vstart dc = 0
alter rkeep_gate_ck1_high = 1e3
alter rkeep_reset_pipe0_high = 1e3
alter rkeep_reset_sync_n_high = 1e3
alter rkeep_tm_meta0_high = 1e3
alter rkeep_tm_meta1_high = 1e3
alter rkeep_tm_sync0_high = 1e3
alter rkeep_tm_sync1_high = 1e3
alter rkeep_mode0_high = 1e3
alter rkeep_mode1_high = 1e3
alter rkeep_gate_ck1_low = 1e3
alter rkeep_reset_pipe0_low = 1e3
alter rkeep_reset_sync_n_low = 1e3
alter rkeep_tm_meta0_low = 1e3
alter rkeep_tm_meta1_low = 1e3
alter rkeep_tm_sync0_low = 1e3
alter rkeep_tm_sync1_low = 1e3
alter rkeep_mode0_low = 1e3
alter rkeep_mode1_low = 1e3

* The off switches' leakage moves the held nodes, so the levels are corrected
* from the common-mode errors of trial operating points.
repeat 8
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

* ------------------------------------------------------------------------------
* Logic outputs at the operating point
* ------------------------------------------------------------------------------
let logic_tmu = v(tmu) / $vddd_volts
let logic_tmo = v(tmo) / $vddd_volts
let logic_tmb = v(tmb) / $vddd_volts
let logic_ph1 = v(ph1) / $vddd_volts
let logic_ph2 = v(ph2) / $vddd_volts
print logic_tmu logic_tmo logic_tmb logic_ph1 logic_ph2
if logic_tmu < 0.9 | logic_tmo < 0.9 | logic_tmb < 0.9 | logic_ph1 > 0.1 | logic_ph2 > 0.1
  echo "testmode: the operating point is not in mode 11"
  quit 1
end

* Keepers idle at the operating point
let keeper_drops = vector(18)
let keeper_drops[0] = v(vddd) - v(xctrl.xgate_ck1.net1)
let keeper_drops[1] = v(vddd) - v(xctrl.xreg_reset_pipe0.net4)
let keeper_drops[2] = v(vddd) - v(xctrl.xreg_reset_sync_n.net4)
let keeper_drops[3] = v(vddd) - v(xctrl.xreg_tm_meta0.net4)
let keeper_drops[4] = v(vddd) - v(xctrl.xreg_tm_meta1.net4)
let keeper_drops[5] = v(vddd) - v(xctrl.xreg_tm_sync0.net4)
let keeper_drops[6] = v(vddd) - v(xctrl.xreg_tm_sync1.net4)
let keeper_drops[7] = v(vddd) - v(xctrl.xreg_mode0.net4)
let keeper_drops[8] = v(vddd) - v(xctrl.xreg_mode1.net4)
let keeper_drops[9] = v(xctrl.xgate_ck1.int_gate)
let keeper_drops[10] = v(xctrl.xreg_reset_pipe0.net6)
let keeper_drops[11] = v(xctrl.xreg_reset_sync_n.net6)
let keeper_drops[12] = v(xctrl.xreg_tm_meta0.net6)
let keeper_drops[13] = v(xctrl.xreg_tm_meta1.net6)
let keeper_drops[14] = v(xctrl.xreg_tm_sync0.net6)
let keeper_drops[15] = v(xctrl.xreg_tm_sync1.net6)
let keeper_drops[16] = v(xctrl.xreg_mode0.net6)
let keeper_drops[17] = v(xctrl.xreg_mode1.net6)
let keeper_mv = 1000 * vecmax(abs(keeper_drops))
print keeper_mv
if keeper_mv > 10
  echo "testmode: a keeper holds a latch that the logic does not"
  quit 1
end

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
* cph can unwrap a whole turn away near a notch, so the margin is taken as
* the principal angle at the crossing.
let pm_deg = 180 + phase_unity
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
print pm_deg
.endc
.end
