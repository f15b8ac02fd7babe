===============================
Sutor sample-and-hold datasheet
===============================

1 Description
=============

Sutor is a fully differential, bottom-plate, flip-around sample-and-hold for the front of a
10-bit, 10 MS/s pipelined ADC on IHP SG13G2. Each side samples its input on a 1 pF MIM capacitor
while ck1 is high and flips that capacitor around a three-stage nested-Miller OTA while ck2 is
high, so the held output equals the sampled input with a gain of +1. While ck1 is high every stage
of the OTA is shorted, so each hold starts from the output common mode. Two switched-capacitor loops
set the common mode of the OTA's first stage and of its outputs, and a constant-gm block on rppd
biases every stage. The switches are transmission gates driven by a small control block of kit
standard cells, which shapes the phases from ck1 and ck2 and decodes the test pins. In test mode
the OTA is closed in unity gain and its outputs and a copy of the bias current are routed to
tester pads, so its offset and bias can be read in production.

The IP runs from 1.2 V (1.08 to 1.32 V) over -40 to 125 C, with 1 pF of load on each output.

.. image:: plots/core_layout.png
   :width: 480

The OTA (sh_ota), the common-mode loop (sh_cmfb, used twice) and the bias block (sh_bias) are
drawn, and the figures of section 5 are simulated with these three cells extracted (capacitance
only). The flip network, the test multiplexer and the control logic are simulated from their
netlists with estimated wire loads, and are not drawn.

2 Pins
======

The top level is the subcircuit ``sutor_sh`` in ``ip/sutor_sh.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - type
     - function
   * - vdda, vddd
     - supply
     - analog and logic supplies, 1.2 V nominal (1.08 to 1.32 V)
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - differential input, common mode at vcm, each driven through 50 ohm or less
   * - outp, outn
     - output
     - held differential output, 1 pF load each (the next stage's sampling capacitor)
   * - vcm
     - input
     - output common-mode reference, vdd/2
   * - ck1, ck2
     - input
     - track and hold clocks, 10 MHz, non-overlapping by at least 1 ns
   * - tm0, tm1
     - input
     - test mode, static; synchronised inside
   * - rst_n
     - input
     - reset of the control logic, active low, asynchronous assertion
   * - atp, atn
     - output
     - test pads; in modes 01 and 11 V(atp) - V(atn) equals the OTA's input offset, read by a
       tester input of 1 Mohm or more to ground in parallel with 20 pF on each pad (a lower
       resistance draws more current through the two crossed pad routes, whose mismatched drops
       add to the read error)
   * - atb
     - output
     - test pad; in modes 10 and 11 it carries a 10 uA copy of the bias current into the tester's
       0.6 V source

3 Modes
=======

The test pins select one of four modes. S1 is the input switch, S2 the top-plate switch and S3
the flip switch of each side. In the modes with the unity-gain closure the output common-mode loop
takes vcmi as its reference, because the OTA's inputs then sit at its output common mode.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 10 10 42

   * - tm1 tm0
     - S1, S2, S3
     - tmu
     - tmo
     - tmb
     - use
   * - 00
     - clocked
     - off
     - off
     - off
     - sample and hold
   * - 01
     - all off
     - on
     - on
     - off
     - offset read at atp and atn
   * - 10
     - clocked
     - off
     - off
     - on
     - bias read at atb while sampling
   * - 11
     - all off
     - on
     - on
     - on
     - both reads

In modes 01 and 11 the loop settles at outp - outn = -Vos. The pad routes are crossed (outn to
atp, outp to atn) through 1.5 kohm rppd resistors, so the tester reads V(atp) - V(atn) = +Vos, and
the pads' current does not flow in the feedback path.

4 Timing
========

The IP takes two non-overlapping clocks from the ADC's clock generator. The control block makes the
switch phases from them, so that the top-plate switch S2 opens before the input switch S1
(bottom-plate sampling) and the flip switch S3 never conducts while S1 does. The OTA's reset
switches follow ph1, which stops in test modes 01 and 11, so the unity-gain loop is never reset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - value
     - note
   * - clock frequency (ck1, ck2)
     - 10 MHz
     - 100 ns period, each clock high for about 49 ns
   * - non-overlap of ck1 and ck2
     - 1 ns or more
     - both edges
   * - clock edges (10 to 90 %)
     - 100 ps
     - through 100 ohm
   * - ph1e to ph1
     - 0.25 ns or more
     - kit delay cell sg13g2_dlygate4sd3 (at ff_cold, the shortest case)
   * - ph2 rising
     - after ph1 has fallen
     - ph2 is ck2 gated by the complement of the driven ph1
   * - held sample
     - 1 ns before the end of ck2
     - the instant at which every held-output row is read
   * - test-mode latency
     - two ck1 rising edges
     - tm is sampled at a ck1 rise and takes effect at the second rise after it
   * - reset
     - asynchronous assertion
     - rst_n low forces mode 00; release passes two ck1 rising edges

cp1 and cp2, the phases of the common-mode loops, follow ck1 and ck2 in every mode. In modes 01
and 11 the clock-gating cells stop ph1e, ph1 and ph2 on a whole phase, so a mode change never
cuts a phase short.

5 Electrical characteristics
============================

Every figure of this section comes from run M, ``.ci/run`` on a clean clone at commit 5834947,
whose ``signoff run signoff/sutor.toml -j 8`` simulated the whole IP in ngspice at the four corners
of the table below. The source column says what was simulated.

* extracted: sh_ota, sh_cmfb and sh_bias from their drawn layout (capacitance only), with the flip
  network, the test multiplexer and the logic from their netlists with estimated wire loads. The
  sign-off report calls these figures "on the schematic", because part of the circuit is still a
  schematic.
* schematic: only blocks that are not drawn.
* model: the real-number model of section 6, with its parameters from block benches of the same
  corner.

The corners are these.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 40

   * - corner
     - process
     - supply
     - temperature
     - resistors, capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 125 C
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 C
     - best case

The inputs are driven through 50 ohm, the clocks through 100 ohm with 100 ps edges, and each
output carries 1 pF. The table gives each row of the specification with its limit and its figure
at each corner. Rows marked "tt only" are specified at the typical corner, and the noise row at
125 C with each corner's process and supply.

.. list-table::
   :header-rows: 1
   :widths: 30 11 9 9 9 9 11 12

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
     - status
   * - held error, 8 levels within +-0.45 V differential (mV)
     - <= 1.0
     - 0.128
     - 0.349
     - 0.108
     - 0.084
     - extracted
     - met
   * - settling to 0.05 % of a 1 V step (ns)
     - <= 40
     - 14.56
     - 16.28
     - 17.25
     - 14.58
     - extracted
     - met
   * - settling, stretch goal (ns)
     - <= 30
     - 14.56
     - 16.28
     - 17.25
     - 14.58
     - extracted
     - met
   * - hold-loop phase margin (deg)
     - >= 55
     - 61.3
     - 63.3
     - 62.3
     - 59.0
     - extracted
     - met
   * - common-mode loops' phase margin (deg)
     - >= 45
     - 91.8
     - 92.1
     - 92.8
     - 91.1
     - extracted
     - met
   * - bias start-up from zero (us)
     - <= 10
     - 0.80
     - 0.91
     - 0.84
     - 0.78
     - extracted
     - met
   * - open-loop DC gain (dB)
     - >= 70
     - 73.5
     - 65.1
     - 75.4
     - 77.6
     - extracted
     - missed at ss_hot
   * - SFDR, 64 held samples at 781.25 kHz (dB)
     - >= 60
     - 86.7
     - 76.6
     - 66.3
     - 99.5
     - extracted
     - met
   * - held-output noise at 125 C, estimate (uVrms)
     - <= 300
     - 389.6
     - 368.0
     - 368.0
     - 414.9
     - extracted
     - missed at tt and ss_hot and ss_cold and ff_cold
   * - power, tt only (mW)
     - <= 3.6
     - 2.57
     -
     -
     -
     - extracted
     - met
   * - offset read error, worst of 20 samples, each pad loaded by 1 Mohm in parallel with 20 pF
       (mV)
     - <= 0.3
     - 0.043
     - 0.182
     - 0.161
     - 0.023
     - extracted
     - met
   * - offset sigma, stretch goal, tt only (mV)
     - <= 2
     - 4.10
     -
     -
     -
     - extracted
     - missed at tt
   * - model settling against the transistors (%)
     - <= 10
     - 2.06
     - 6.37
     - 2.53
     - 4.83
     - model, extracted
     - met

The noise figure is an estimate, because ngspice has no periodic noise analysis: the sampled
2kT/Cs of both sides, taken from the capacitors' value at the corner and 125 C, plus the
differential output noise of the hold configuration from ``.noise`` (1 kHz to 10 GHz), plus the
shot noise of the leakage into the floating top plates over one hold. At tt these parts are
104.8, 375.2 and 4.2 uVrms. The OTA's own devices give most of the hold part (design notes,
section 8.1).

The project adds rows of its own, which the table gives in the same way.

.. list-table::
   :header-rows: 1
   :widths: 30 11 9 9 9 9 11 12

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
     - status
   * - S1 on-resistance over 0.29 to 0.79 V (ohm)
     - <= 150
     - 124
     - 228
     - 554
     - 67
     - schematic
     - missed at ss_hot and ss_cold
   * - S2 on-resistance at vcmi (ohm)
     - <= 2000
     - 525
     - 727
     - 1576
     - 313
     - schematic
     - met
   * - S3 on-resistance over 0.29 to 0.79 V (ohm)
     - <= 450
     - 219
     - 408
     - 968
     - 118
     - schematic
     - missed at ss_cold
   * - test-mode loop phase margin (deg)
     - >= 45
     - 54.5
     - 59.0
     - 46.2
     - 50.9
     - extracted
     - met
   * - bias read error at atb (%)
     - <= 5
     - 0.16
     - 1.14
     - 1.28
     - 1.59
     - extracted
     - met
   * - stage-2 pair Vds over Vdsat (mV)
     - >= 0
     - 311.6
     - 57.7
     - 264.8
     - 534.1
     - extracted
     - met
   * - held error at ff, 1.08 V, 125 C, 8 levels within +-0.45 V differential, ff_cold column
       (mV)
     - <= 1.0
     -
     -
     -
     - 0.576
     - extracted
     - met
   * - top plates beyond the rails, negative inside (mV)
     - <= 0
     - -299
     - -88
     - -230
     - -303
     - extracted
     - met
   * - model settling time (ns)
     - <= 40
     - 14.26
     - 15.24
     - 16.82
     - 13.87
     - model
     - met
   * - model SFDR, 4096 samples (dB)
     - >= 60
     - 84.0
     - 83.4
     - 85.6
     - 84.4
     - model
     - met

Settling at the fixed-seed mismatch sample with the largest offset (``make settle-worst`` on run
M's offset samples, extracted) is 15.13 ns at tt and 16.66 ns at ss_hot; ss_cold and ff_cold were
not recorded.

Three more project rows hold the operating point of the small-signal benches to that of their
transient within 5 mV. The worst was 0.07 mV (loop and open-loop benches, tt).

6 Real-number model
===================

The real-number model (``model/sutor_sh.sv``, Icarus) carries the records that are too long for
transistors. Each held sample follows the track-phase jump of the OTA, which the reset in track brings to
the common mode, then a slew-limited ramp
at the measured slew rate, and third-order linear settling in closed form from the closed-loop
poles and zeros, with the closed-loop gain error, the offset and seeded Gaussian noise added. The
model bench takes its parameters at each corner from block benches of the same run and compares
the model's 0.05 % settling time with the transistors' on the settle row's step. The table gives
the parameters and the model's figures from run M. The spectrum is that of 4096 held samples of a
0.9 Vpp sine at bin 321 (783.7 kHz), and the noise floor is per bin, relative to the fundamental.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - slew rate, rising (V/us)
     - 165
     - 160
     - 96
     - 181
   * - DC gain (dB)
     - 73.5
     - 65.1
     - 75.4
     - 77.6
   * - feedback factor
     - 0.961
     - 0.961
     - 0.962
     - 0.962
   * - noise used by the model, corner temperature (uVrms)
     - 342
     - 368
     - 284
     - 329
   * - model settling time (ns)
     - 14.26
     - 15.24
     - 16.82
     - 13.87
   * - transistor settling time (ns)
     - 14.56
     - 16.28
     - 17.25
     - 14.58
   * - SFDR (dB)
     - 84.0
     - 83.4
     - 85.6
     - 84.4
   * - SNDR (dB)
     - 59.5
     - 58.8
     - 61.1
     - 59.8
   * - noise floor per bin (dBc)
     - -92.6
     - -91.9
     - -94.2
     - -92.9

The model has no static nonlinearity, so its SFDR is set by its noise and does not show the
switches' distortion, which limits the 64-sample SFDR of the transistors at ss_cold (66.3 dB). Its
SNDR follows the noise, which the model takes at the corner's own temperature.

7 Logic
=======

The control block (``rtl/sh_ctrl.sv``) holds eight flip-flops and 35 kit cells placed by hand: two
clock-gating cells, the delay cell of ph1 and four cells in each of the eight switch drivers. The
transistor benches simulate its kit-cell netlist ``ip/sh_ctrl.spice``, built by Yosys. The table
gives the logic's own checks from run M.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - check
     - figure
     - limit
   * - self-checking bench against the reference model, failed checks
     - 0
     - 0 (1417 ck1 periods)
   * - reset test in Icarus, outputs unknown after reset
     - 0
     - 0
   * - stock OpenROAD flow, violations after detailed routing
     - 0
     - 0
   * - worst setup slack, slow and fast corners, 5 % derate (ns)
     - 47.79
     - 0 or more
   * - worst hold slack, slow and fast corners, 5 % derate (ns)
     - 0.116
     - 0 or more

The routed netlist is proven logically equivalent to ``ip/sh_ctrl.spice`` in the same run. It
adds a clock tree on ck1, which delays ph1e, ph1 and cp1 by a further 0.10 to 0.24 ns. No
transistor bench simulates that delay.

8 Layout
========

The OTA, the common-mode loop and the bias block are drawn by ``layout/draw_cells.py`` from their
netlists. The input pair is common-centroid (ABBA) with dummies, and Cm1 and Cm2 are cap_cmim with
their Metal5 plate on the low-impedance node. ``signoff run signoff/core.toml`` in run M gave zero
DRC errors and an LVS match on each cell, and ended SIGNOFF PASS. The table gives the cells' areas.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - cell
     - area (um2)
     - drawn as
   * - sh_ota
     - 13012
     - one per IP
   * - sh_cmfb
     - 3733
     - two per IP
   * - sh_bias
     - 9914
     - one per IP

The flip network, the test multiplexer and the logic are not drawn.

9 Curves
========

Each plot below was made by ``doc/make_plots.py`` from the run folders of run M.

.. image:: plots/settling.png
   :width: 640

The worst held step (ss_cold) of the transistors and the model, and the error of the rising
step against its final value with the 0.05 % band.

.. image:: plots/loop_gain.png
   :width: 640

The hold-phase loop gain at the four corners, from the loop bench's loop-breaking analysis.

.. image:: plots/noise.png
   :width: 640

The differential output noise density of the hold configuration at 125 C. Below about 100 kHz
the spectrum is the off switches' leakage through the bench's 1 Gohm holds, which the noise
figure leaves out and counts over one hold instead.

.. image:: plots/model_spectrum.png
   :width: 640

The model's 4096-point spectrum at tt.

10 Open items
=============

These rows and parts are not met or not built, and stand in the project's pending list.

* DC gain misses 70 dB at ss_hot (65.1 dB), after seven recorded attempts (design notes, 8.2 and
  8.5). The seventh met it (72.1 dB) but lost the offset read at ss_hot and was not kept.
* The noise estimate misses 300 uVrms at every corner (368 to 415 uVrms), after seven recorded
  attempts (design notes, 8.1 and 8.5). The seventh met it (281.5 uVrms) and was not kept, as
  above.
* S1 and S3 miss their on-resistance budgets at ss_cold (and S1 at ss_hot). The bootstrapped
  switches that would meet them are not built.
* The stretch goal of 2 mV offset sigma is missed (4.10 mV at tt over the 20 samples).
* The corner crossings miss the DC gain at both hot crossings and S1 at ss_hot with bcs passives
  (design notes, 11.1).
* The design script finds no feasible point, so the OTA keeps hand-tuned sizes.
* Both common-mode loops' divider ratio of 0.7, the outputs within 10 mV of vcm, and each stage-1
  and stage-2 device's 50 mV over Vdsat at ss_hot are not met.
* The offset bench takes about 54 s a sample against a target of 40 s.
* A reset asserted in mode 01 or 11 just before a clock rise can start that phase late, and the
  routed logic's clock-tree delay is not simulated with the transistors.
