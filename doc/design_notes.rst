==================================
Sutor sample-and-hold design notes
==================================

1 Purpose
=========

These notes keep each design failure met while the first cut was built, with its cause and its
fix, and the attempts made on rows that are still unmet. Figures name the run that gave them. A run
named "sim" is ``signoff sim signoff/sutor.toml BENCH --corner CORNER`` on the schematic. Run A
is the sign-off run ``signoff run signoff/sutor.toml -j 6`` on the schematic at commit 28d2187,
with the sizes of section 3.3. Run B is the same with the sizes of noise attempt 5, which were not
kept, and run C the same (``-j 7``) at commit 778a96a, with the sizes of noise attempt 4. Runs D,
E and F are ``.ci/run`` on a clean clone at commits f1f50b4, e90c4dd and 0d3d440, each with
``signoff run signoff/sutor.toml -j 8`` on the drawn cells extracted. Run E carried the split sink
of section 4.3, and runs D and F the present circuit. Runs G and H are ``.ci/run`` on clean clones
at commits 1a0399d and 9feadae, on the circuit of run F with the model, the logic bench, the flow
and the settle bench's 0.1 ns step added. Run H gave every row figure of run G
again, to the last printed digit. Run J is ``.ci/run`` on a clean clone at commit dadb7e9, on the sizes of run G with the full
reset of section 3.4. Runs K and L are the same on the trial sizes of section 8.5, which were not
kept, each stopped once its offset bench had shown what sections 7.15 and 8.5 record. Run M is ``.ci/run`` on a clean clone at commit 5834947, on the sizes of run G
with the full reset and the bench fixes of sections 7.15 to 7.17.

2 Bias block
============

2.1 Start-up stuck at zero
--------------------------

The first start-up circuit sensed the core with an NMOS against a weak pull-up. With the core off
the sense node sat between states at 1.08 V, and the kick device never turned on, so the reference
stayed at zero. The sense device is now a PMOS copy of the core mirror (xps) against a weak NMOS
pull-down (xns), and a PMOS (xpk) kicks current into the diode xma while the sense node is low.
The start-up bench gives 0.80 us at tt and 0.84 us at ss_cold (sim, 20 us run).

2.2 Drains left on a dangling node
----------------------------------

The four K devices (xmb1 to xmb4) first had their drains on a node that nothing else used, so the
core loop was open. The drains now join the PMOS diode node pg.

2.3 PMOS mirror headroom
------------------------

With 4 um / 2 um mirror devices the PMOS diode needed a Vsg of 0.94 V at 20 uA, which leaves too
little for the copies at 1.08 V. The mirror devices are now 10 um / 1 um with two fingers.

2.4 Start-up bench cost
-----------------------

A start-up run of the whole circuit with its logic cells took 11 CPU-minutes for 20 us at tt,
because every clock edge steps through the logic. The bench now joins the analog blocks as in the
top level and drives the switch gates from bench sources that follow the logic supply. At tt the
two decks gave the same start-up time (0.797 us, the whole-circuit deck over the first 2 us),
and the block deck takes under a minute.

3 Amplifier
===========

3.1 Ringing of the first cut
----------------------------

The first OTA cut rang at 160 to 250 MHz, with a gain margin of 1.3 dB in the hold loop. The
non-dominant pair of the nested-Miller loop sat too low, because the stage-3 device was small and
Cm2 large. The input pair was set to 4 um, the stage-3 device widened to 80 um and Cm2 reduced to a
15 um square. The loop bench then gives 67.8 deg at tt (sim).

3.2 Tail at low Vds
-------------------

The stage-1 tail (node t1) sits at about 0.12 V at tt, below the 0.2 V that the vcmi replica
intends, because the replica diode xd5 runs at a lower density than the input pair. At ss_cold the
tail node falls to 0.042 V and the tail carries 63 uA instead of its mirrored value (sim, openloop
deck). Settling at ss_cold still meets its row (34.4 ns in run A). A longer replica resistor (xrv
50 um instead of 34 um) raised the cold tail to 0.07 V and the cold gain to 75.0 dB, but lowered
the gain at ss_hot to 63.6 dB, so it was not kept. The replica width is to follow the pair's
density through the generated sizes.

3.3 Stage-2 pair out of saturation at ss_hot
--------------------------------------------

On the first cut the stage-2 pair (M6) went into triode at ss_hot. The stage-1 common mode o1 sits
at vcmi less the difference of the load's Vsg and the Vsg of its bias diode (xd4), and at 125 C and
1.08 V it left M6 too little Vds. The gain fell to 51.7 dB and the held error to 1.5 mV at ss_hot.
The bias diode xd4 now runs at a lower density (8 um wide instead of 3 um), which lowers o1. The
tails M5 and M9 and their bias diodes are three times as wide at the same currents (48 um and
36 um), so the tails need less Vds. Run A gives a held error of 0.354 mV and a gain of 66.3 dB at ss_hot, so the gain
row is still missed there (section 8.2).

3.4 Open amplifier in track
---------------------------

Without a reset the OTA runs open during ck1 with both inputs on vcmi, and its outputs drift from
the last held value toward the rails. At ff, 1.08 V and 125 C the held -0.45 V drifted to -0.49 V
in track, the reversal to +0.45 V kicked xp to 1.176 V against vdda at 1.08 V, and that sample
erred by 2.51 mV (design review, D5). The OTA is now reset on ph1, which stops in test modes 01
and 11, so the unity-gain loop is never shorted.

The first reset shorted the o1 pair with a PMOS and the o2 pair with an NMOS (xr1, xr2, 16 um at
0.5 um), as the revised plan proposed (E4). On the present sizes it brought the held error at the
crossing to 0.566 mV and the settling at ss_cold from 27.04 to 18.72 ns (commit 93e252a, sim). On
the larger stage 1 of the seventh noise attempt (section 8.5) it failed: at ss_cold the
differential output still sat at -0.615 V at the end of track, o1 at -0.106 V and o2 at
-0.033 V, decaying with a time constant near 50 ns (schematic probe). o1 rested at 0.43 V there,
where a PMOS with its gate at 0 V does not conduct, and the output stage, still open, multiplied
Cm1 and Cm2 by its gain, so each short had to discharge several times its own capacitance.

Every stage is now shorted: a transmission gate across o1 (xr1n, 32 um, and xr1p, 16 um), an
NMOS across o2 (xr2, 32 um) and a transmission gate across the outputs (xr3n, 16 um, and xr3p,
32 um), all at 0.5 um. With the outputs held together Cm1 and Cm2 see no Miller gain, and the
same trial sizes end the track within 4 uV on every stage and settle in 32.5 ns at ss_cold
instead of 45.2 ns. The switches add 10 to 30 fF of off capacitance to each node, which the
design script counts. On the present sizes (commit b606d26, sim, drawn core extracted) the held
error is at most 0.349 mV over the four corners (ss_hot), 0.576 mV at ff, 1.08 V and 125 C, the
top plates stay at least 88 mV inside the rails, settling takes 14.56 ns at tt and 17.25 ns at
ss_cold, and the phase margins read 62.3 and 59.0 deg at ss_cold and ff_cold (test-mode loop
46.2 deg at ss_cold). The crossing and the excursion are project rows of signoff/sutor.toml
(function_fast_hot_low, top_plate_excursion).

The offset samples moved with the reset switches in: over the same 20 fixed seeds the offset sigma
at tt reads 4.10 mV in run M against 2.01 mV in run G, and the worst read error 0.182 mV (ss_hot)
against 0.238 mV. The switches are off in mode 01. Whether the added devices shift the mismatch
draws of the others, or their leakage moves the offset, was not checked.

4 Common-mode feedback
======================

4.1 Slow start of the switched-capacitor loops
----------------------------------------------

With 40 fF refreshed capacitors the loops needed several microseconds to charge from zero, which
made every whole-circuit bench long. The refreshed capacitors are now about 100 fF, near the
sensing capacitors, and the benches start the loop nodes near their settled levels with ``.ic``.

4.2 Output common mode below vcm
--------------------------------

In hold the outputs settle below vcm: by 21 mV at tt, 57 mV at ss_hot, 42 mV at ss_cold and
25 mV at ff_cold (open-loop bench, final CI run of the sizes of run C). The output loop rests
where ctl2 less the ncm diode's voltage equals the outputs' common mode less vcm, and the sink
bias diode runs at the sinks' nominal density, so the offset comes from a difference of Vds or
of mirrored current between the two, which has not been traced. The open-loop gain is therefore
read at this level rather than exactly at vcm, and the swing budget loses the same amount at the
low end.

4.3 Capacitive divider of the common-mode loops
-----------------------------------------------

Each loop senses its common mode through two capacitors into ctl, which the controlled gates load,
so only k = Csense / (Csense + Cgate) of a common-mode step reaches the gates. With 9 um sensing
capacitors and all 15 sink fingers on ctl2 the output loop had k = 0.40 at tt, and the outputs
rested 5.3 mV (tt) to 14.2 mV (ss_hot) below vcm. In the attempt of this section the sink was
split. 9 of its 15 fingers (xm10p, xm10n) were on ctl2 and the other 6 (xm11p, xm11n) on ncm, and
the sensing capacitors were 15 um square (about 340 fF). The stage-1 loop used the same cell. The ncm diode was one sink finger
(3 um by 0.5 um) fed 60 uA, the current of one finger, so that ctl2 rests on ncm.

The loop bench of the attempt read k electrically, because the extracted OTA has no device names to probe. A
replica of the common-mode cell, held in refresh, drives kit devices of the controlled gates'
sizes with their drains at AC ground, and k was the ratio at 1 MHz from the sensed nodes to ctl.
The replica left out the OTA's gate wiring. The table below gives both loops before and after
(sim, loop bench, extracted core).

========  ==========  ==========  ===========  ===========  ==================
corner    k1 before   k1 after    k2 before    k2 after     out error (mV)
========  ==========  ==========  ===========  ===========  ==================
tt        0.68        0.85        0.40         0.74         5.29 to 0.99
ss_hot    0.72        0.87        0.42         0.75         14.22 to 5.59
ss_cold   --          0.86        --           0.76         8.23 to 2.75
ff_cold   --          0.83        --           0.72         2.57 to 0.99
========  ==========  ==========  ===========  ===========  ==================

4.4 Sink split against settling
-------------------------------

ctl is a virtual ground for the differential signal, so each sensing capacitor loads its output in
full and slows the hold settling. Fewer fingers on ctl2 allow smaller sensing capacitors, but the
mirrored fingers' current error then falls on fewer controlled fingers, and the output common-mode
error grows about as 15 / n. Three splits were tried (loop and settle benches, extracted core).

- 3 fingers on ctl2, 11 um capacitors: 20.7 mV at tt, and the output loop gain stayed under 0 dB
  over the sweep, so its margin could not be measured.
- 7 fingers on ctl2, 13 um capacitors, 10 um refreshed capacitors: k = 0.74 and 9.2 mV at ss_hot,
  31.9 ns of settling at ss_cold.
- 9 fingers on ctl2, 15 um capacitors: k = 0.72 to 0.76, 5.6 mV at ss_hot, 33.5 ns of settling at
  ss_cold.

The 9-finger split was chosen for its margin on the 10 mV row. Settling rose from 20.6 to 22.7 ns at
tt and from 27.8 to 33.5 ns at ss_cold, which misses the 30 ns stretch goal, and the phase margin
fell by 4 to 5 deg (56.9 deg at ff_cold, sim).

4.5 Refreshed capacitors
------------------------

Charge left on the refreshed capacitors when their switches open is passed to ctl at the next
share. With the 9-finger split, raising the refreshed capacitors from 8 um (97 fF) to 10 um
(150 fF) lowered the output common-mode error from 2.8 to 1.0 mV at tt and from 7.5 to 5.6 mV at
ss_hot (loop bench). The share switches were not resized.

4.6 Divider attempt taken back
------------------------------

The sign-off run E (``.ci/run`` on a clean clone at commit e90c4dd) of the split sink of sections
4.3 to 4.5 met every row that it met before except the project row testmode_loop, which read
44.4 deg at ss_cold against 45 (57.4 deg at tt). A larger isolation resistor in the pad routes
did not help (44.6 deg at 2.25 kohm and 44.7 deg at 3 kohm, sim), so the loss lies in the OTA with
the larger sensing capacitors on its outputs, not in the pad. The split sink and the larger
capacitors were taken back, and k of at least 0.7 with the outputs within 10 mV of vcm is on the
pending list again.

5 Switches
==========

5.1 Transmission gates at ss_cold
---------------------------------

The switch bench prints the worst Ron of S1 and S3 over 0.29 to 0.79 V and of S2 over 0.65 to
0.80 V. The transmission gates meet their budgets at tt but miss them at ss_cold, as the design
review expected. The table below gives the worst Ron of each switch (sim, first cut).

========  =========  =============  =========
corner    S1 (ohm)   S2 at vcmi     S3 (ohm)
========  =========  =============  =========
tt        124        525            219
ss_hot    228        727            408
ss_cold   554        1576           968
ff_cold   67         313            118
budget    150        2000           450
========  =========  =============  =========

S1 and S3 are to become bootstrapped switches. Until then the rows switch_s1 and switch_s3 stay
on the pending list with these figures.

5.2 Stale vectors in the switch bench
-------------------------------------

A failed ``let`` in ngspice keeps the vector's old value, so a wrong node name in the first switch
bench printed the resistance of another switch. Each vector is now cleared before it is made,
must be positive, and each sweep must have its full length, or the bench stops with an error.

5.3 Mismatch of the pad routes
------------------------------

With the first, narrower pad routes the drop of the pads' current through the two routes did not
match well enough for the offset read. Wider gates and a 4 um wide rppd resistor bring the route
error of the offset read to 9.2 uV or less over 20 samples (sim, offset bench at tt, first-cut
OTA).

6 Logic
=======

6.1 Early phase too short at ff_cold
------------------------------------

The kit's shortest delay cells gave too short a gap between the early phase ph1e and ph1 at
ff_cold (0.10 ns with sg13g2_dlygate4sd1, 0.14 ns with sd2). ph1 now passes sg13g2_dlygate4sd3,
which gives at least 0.251 ns at ff_cold (sim, first cut).

6.2 Names lost in synthesis
---------------------------

``opt_clean -purge`` removed the names of the driver nets that the analog blocks connect to. The
build keeps those nets and no longer purges.

6.3 Kit path in the build
-------------------------

The logic build failed without ``PDK_ROOT``, because it reads the kit's Liberty. It now stops with
a message naming the variable.

6.4 Self-checking bench and reset test
--------------------------------------

The logic is checked in Icarus 13 against a behavioural reference model written from the phase and
mode rules, not from the RTL. The model samples tm at every ck1 rise and applies a sample two rises
later, and takes the two rises after reset release as normal mode. The bench compares all sixteen
outputs with the model every 0.1 ns, except within 1.5 ns of an input edge. It also checks directly
the non-overlap of ph1 and ph2 and of ph1e and ph2, that S1 and S3 never conduct together (true or
complement gate), that ph1e leads ph1 by at least 0.2 ns at both edges, that each complement
differs from its true output for at most 0.1 ns, that no phase is more than 1 ns shorter than its
clock, that the test loop is never closed while a phase is on, and the decode and latency of each
mode. Every mode change of the mode table is made, with tm and rst_n moved at twelve points of the
period, including 15 ps from the ck1 edges and the ck2 rise. Reset is pulsed in every mode at each
point, and 240 random tm and reset events follow with a fixed seed. One section shortens the clock
handovers to 0.2 ns, because only there does ph2's wait for the driven ph1 decide the
non-overlap. ``signoff sim signoff/sutor.toml logic --corner tt`` gave logic.failures = 0 over
1417 ck1 periods, in about 37 s.

The reset test drives rst_n low as an event at time 0 with the clocks running and tm at 00, and
releases it at 255.3 ns. After the five ck1 rises of the reset and mode synchronisers it counts the
output bits that are X or Z at any 0.1 ns strobe over 20 periods. The same run gave
logic.unknown_outputs = 0.

Mutated copies of sh_ctrl.sv, not committed, were each caught: the ph1 gate enable taken from mode
(641 failed checks), the delay cell bypassed (2089, ph1e lead), ph2 gated by ck2 alone (22, only
in the 0.2 ns handover section), ph2 from the ungated ck2 (67, runt ph2), reset released
asynchronously (1246) and the tm bits swapped (2690). The last is the planted fault
tm_bits_swapped, which ``signoff run signoff/sutor.toml --only faults`` caught with
logic.failures = 2690. The counts of the third to fifth copies come from the bench before its
test-loop check was added, so they are lower bounds.

6.5 Zero cell delays in Icarus
------------------------------

The kit's Verilog cell models have zero delays, so the delay cell gave ph1e no lead over ph1 and
that check could not fail. The runner writes an SDF file of typical-Liberty delays (1.2 V, 25 C)
into its run folder and the bench loads it with ``$sdf_annotate``, compiled with ``-gspecify``.
Icarus applies SDF delays only to instances named one by one and ignores ``(INSTANCE *)`` without
a message, so the runner lists every cell instance of sh_ctrl. The flip-flops of the RTL keep zero
delay.

6.6 Reset at the gating latches
-------------------------------

rst_n clears tm_sync and mode asynchronously, and both feed the enables of the clock-gating cells.
In modes 01 and 11 a reset edge within the latch's setup time before a ck1 or ck2 rise can start
that phase late. Outside that window the latch keeps every phase whole, which is what the bench
sees. The bench cannot show the hazard, because its flip-flops have zero delay. Clearing the
enables from ck1 instead, with only tmu, tmo and tmb dropping at once, would remove it; this is
not built and is listed. The two tm bits are also synchronised separately, so a change of both
near a ck1 edge (01 to 10, 00 to 11) can pass through 00 or 11 for one period. The gating latches
keep the phases whole in that case too.

6.7 Stock OpenROAD flow
-----------------------

The logic is taken through the kit's stock OpenROAD flow by ``flow/run_flow.py`` (``make
logic-flow``, or the bench ``flow``). Timing uses two corners (``CORNERS = slow fast``) on the
kit's 1.08 V 125 C and 1.32 V -40 C Liberty, and synthesis uses the typical Liberty. The SDC sets
ck1 and ck2 at 100 ns with 100 ps edges. ck2 rises half a period after ck1, and each clock falls
1 ns before the other rises. Every output carries 0.3 pF, and a 5 % derate applies
(``set_timing_derate -early 0.95`` and ``-late 1.05``). Paths from tm are false because tm enters
a two-stage synchroniser, and paths from rst_n are false because reset asserts asynchronously and
is released through reset_pipe. The ten phase outputs are false paths too, because they are the
gated clocks themselves, and their order is checked by the logic bench and the transistor benches.
The test outputs must settle within 49 ns of the ck1 edge that starts a mode. The core is 70 um
square with OR_SEED 7. ``signoff sim signoff/sutor.toml flow --corner tt`` gave the figures of the
table, in about 1 minute on 2 cores, and four runs gave the same figures.

The table gives the flow's figures.

==================  ==========  ============================================
Figure              Value       Source
==================  ==========  ============================================
route violations    0           detailed routing, 16 after the first pass
setup slack         47.794 ns   slow corner, test outputs against 49 ns
hold slack          0.116 ns    fast corner, tm_meta to tm_sync
==================  ==========  ============================================

OpenSTA on 6_final.odb with its SPEF gave 47.794 ns of setup and 0.275 ns of hold slack at the
slow corner and 48.495 and 0.116 ns at the fast corner, so the report's figures are in ns and are
the worst of both corners. Without the derate the slow setup slack rises to 47.852 ns.

6.8 Hand cells through placement and the clock tree
---------------------------------------------------

delay_ph1 and the 32 driver cells are set dont_touch before the floorplan, because global
placement otherwise removes them. CTS is given ``-clk_nets ck1`` so that it never buffers the
gated nets. It still stopped with ODB-0370, because drive_cp1.split sits on ck1 itself and the
tree builder moves every load of ck1 onto a tree buffer. dont_touch is therefore lifted from that
cell alone before CTS and set again after it, and timing repair after CTS runs in the post-CTS
hook (``SKIP_CTS_REPAIR_TIMING = 1``), so the resizer never sees the cell unprotected. The gating
cells stay free of dont_touch. In the first routed database the 66 supply pins of the 33 kept
cells were on no net, because global_connect skips dont_touch cells (ODB-0383). The hook now joins
VDD and VSS before it sets dont_touch, and the flow script fails when any supply pin of
6_final.odb is off VDD or VSS.

6.9 Routed netlist against the SPICE netlist
--------------------------------------------

The routed netlist and ``ip/sh_ctrl.spice`` come from the same RTL and contain the same eight
flip-flops and the same 35 hand-instantiated cells. The routed netlist adds a clock tree on ck1
(seven sg13g2_buf_4 and one sg13g2_buf_1 dummy load) and input buffers on rst_n, tm[0] and tm[1],
and the flow resized the ph2_early gate from sg13g2_nor2b_1 to sg13g2_nor2b_2. The table lists
the cells that differ.

=====================  ==========  ======
Cell                   SPICE       Routed
=====================  ==========  ======
sg13g2_buf_4           8           15
sg13g2_buf_1           0           4
sg13g2_nor2b_1         1           0
sg13g2_nor2b_2         0           1
all cells              47          58
=====================  ==========  ======

``flow/compare_netlists.py`` proves the two netlists equivalent in Yosys, and the flow bench runs
it after the flow, so the bench fails when they differ. Flip-flops are paired by their RTL names,
with reset_sync_n taken as reset_pipe[1]. The gating cell is modelled as in the kit's Verilog view
(a latch open while CLK is low, ANDed with CLK), because its Liberty statetable cannot be read. The
proof runs async2sync, equiv_make, ``equiv_simple -seq 8`` and ``equiv_induct -seq 8``, and proved
all 36 points: the 16 outputs, the 8 flip-flops, the two gating latches and the shared internal
nets. Three planted differences each failed the comparison: the wrong mode bit into gate_ck2,
mode[1] one synchroniser stage short, and ph1 driven from the inverted net. ABC's dprove and pdr
gave wrong answers on an AIGER miter with planted differences, so ABC is not used. The proof is
logical only. The clock tree delays ck1 at gate_ck1 by 0.24 ns at the slow corner and 0.10 ns at
the fast corner (no derate), so ph1e, ph1 and cp1 are that much later in the routed block than in
the transistor benches, which simulate ``ip/sh_ctrl.spice``. ph2 and cp2 are not delayed. No
transistor bench simulates the routed netlist, and this is listed.

7 Benches
=========

7.1 Simulation time of the whole circuit
----------------------------------------

With reltol 1e-4 and a 0.1 ns maximum step the function bench took 4 minutes for 1.2 us. With
reltol 1e-3 and a 1 ns maximum step it takes 96 s at tt, and its held error is 0.132 mV (sim,
first cut). Section 7.13 compares the largest steps on the same held samples.

7.2 Loop holds lost to leakage
------------------------------

Holding the switched-capacitor nodes through 1 Tohm left their operating point to the off
switches' leakage, and the loop rails. Each loop capacitor now has 1 Gohm beside it, and the hold
levels are corrected over trial operating points. The loop bench prints the operating-point
check (3.8 mV at tt, sim, with four trials).

7.2.1 Held operating point off at 125 C
---------------------------------------

With four trial operating points the held point still differed from the transient by up to
11.4 mV at ss_hot and 20.7 mV in the noise deck at ff_cold and 125 C (run C), over the 5 mV that
the design review asks for. Eight trials bring every corner under 2 mV (sim, loop and noise
benches, 1.74 mV worst), and the figures moved by less than 0.3 %. Project rows now hold the
check of the loop, open-loop and noise benches at 5 mV.

7.3 Injection floor at the control gates
----------------------------------------

Plain voltage injection at ctl2 read a floor of about 0 dB above 1 GHz, because the gate's
impedance is no higher than that of the sensing capacitors. The loop bench uses Middlebrook's
combined voltage and current method at every breaking point.

7.4 Empty noise save list
-------------------------

The noise bench saved only a few vectors before ``.noise``, and ngspice then returned no noise
spectrum. It now saves all vectors before the noise analysis.

7.5 Floating plates in the offset operating point
-------------------------------------------------

In mode 01 the bottom plates of the sampling capacitors float, and the operating point of the
internal offset did not converge. For that operating point S3 and the refresh switches are closed,
so no plate floats.

7.6 Offset null on a railed solution
------------------------------------

The first offset bench found the internal offset by a high-gain servo in the operating point. In
22 of 80 samples it converged on a railed solution with the inputs at 3 to 3.7 V. The bench now
applies a differential source between the OTA inputs and takes four Newton steps on the output
(each from two operating points 5 uV apart), then checks the residue. The read error is printed
only if the residue is under 1 mV. Run A gives all 80 samples, worst read error 0.262 mV.

7.7 Loop operating point at ss_cold
-----------------------------------

The loop and open-loop decks did not find an operating point at ss_cold with the new sizes. An
``.ic`` on ctl1, ctl2, xp and xn near their settled values, in the shared hold include, lets
every corner converge (loop bench at ss_cold: 71.4 deg, sim; 67.7 deg in run A).

7.8 Operating points by transient fallback
------------------------------------------

In run A the offset and test-mode benches reached some of their operating points only by
ngspice's transient fallback, which signoff reports as a note, and in run C also the function,
SFDR and power benches. The offset read comes from a 1 us transient in mode 01 and the bias read
from a 1 us transient in mode 11, each averaged over the last 100 ns, and the whole-circuit benches
measure after their start-up samples. The cause of the fallback has not been traced yet.

7.9 Operating points without the transient fallback
---------------------------------------------------

With both clocks low at t = 0 the bottom plates, the top plates and every capacitor of the
common-mode loops floated, and the ck2 gating latch of the logic had no defined state, so ngspice
reached most operating points only by its transient fallback. The clocks now start inside a hold
phase (ck2 high until 99.5 ns, first ck1 edge at 100.5 ns, every later edge unchanged), reset is
asserted at t = 0, and a ``.nodeset`` gives the gating latch the enable that reset sets. For the
operating point the top plates are joined to vcmi and each control gate to its loop's steady state
(sensed common mode less reference plus bias), and released at 0.2 ns. The test-mode bench starts
in the hold phase of normal mode and enters mode 11 at 1.5 ns, because started in mode 11 its
operating point failed with any fixed levels. No log of the eleven benches at the four corners
contains the fallback (sim).

Fixed levels held by ``.ic`` (ctl2 at 0.53 V) had railed the outputs at 0 V in the operating point
at ss_cold, and the output loop was still about 30 mV short of its final common mode after 1.5 us.
Settling at ss_cold was 31.40 ns with the former start, 29.93 ns with the hold-phase start and
fixed levels, and 27.14 ns with the steady-state start, at which the common mode stays within 6 mV
of its final 0.518 V from the first sample (sim). At ss_hot the held error rose from 0.50 to
0.70 mV and the gain from the open-loop bench fell from 66.0 to 64.3 dB, because the outputs now
rest at their settled common mode (0.52 V against vcm 0.54 V).

7.10 Noise estimate in parts
----------------------------

The noise bench prints three parts and their root sum. The sampled part is 2kT/Cs, the charge
that each sampling capacitor keeps when S2 opens, with Cs read from the capacitor instances at the
run's corner and temperature (1.0002, 1.0999 and 0.9006 pF at typ, wcs and bcs). The terminal
noise of a capacitor copy, used before, took in its 55 mohm series resistor up to 1 THz. The hold
part is the ``.noise`` of the hold configuration, differential at the outputs, from 1 kHz to
10 GHz: the OTA, S3 and the common-mode loops. The off switches on the top plates (S2 and the
unity-gain switches) are left out of that sum, because through the bench's 1 Gohm holds their
leakage current rises as 1/f^2 down to 1 kHz, as if the plates were never cleared (134 uV at tt,
125 C). S2 clears the plates every period, so their shot noise is counted over one hold instead,
q I T / Cs^2 per plate, with I the sum of the switches' terminal-current magnitudes on that plate
and T = 49 ns from the opening of S2 to the sample (4.2 uV at tt). The input pair's gate-current
shot noise stays in the hold part, where it adds under 1 uV.

For the kit's PSP devices, ngspice's integrated total of one device is that device's
input-referred total, not its share of the output noise (2308 uV against a 96.8 uV root sum of
the generators of one stage-3 device). The bench first subtracted the off switches with these
totals, which agreed with the generator sums only by chance. It now sums each switch's own
generators (flicker, the junction, gate and channel currents and the series resistances). At tt,
125 C the subtracted part is 133.5 uV by the generators against 133.6 uV by the totals, and the
estimate 387.16 against 387.13 uV (sim, commit 66d0823, the totals from the deck of run 6900e33). The two flicker generators of a device share
one name, so only one can be read, which an off switch with no drain current does not miss.

7.11 Offset and start-up benches on the top level
-------------------------------------------------

The offset bench drives the IP through its pins and logic: tm = 01 through 100 ohm, reset
released at 50 ns, mode 01 from 500.5 ns. The pads' read follows the output common mode, which
moves from vcm to vcmi in mode 01 at the pace of the output loop. At ss_cold the read error of one
sample was 0.37 mV at 1 us, 0.17 mV at 1.4 us and 0.13 mV at 2 us, while the OTA's own input
difference in mode 01 stayed within 10 uV of the internal offset, so the error lies in the pad
routes. The read is averaged over 1.4 to 1.5 us. The internal offset comes from operating points
in the hold phase of normal mode, with the outputs at vcm. From a saturated output the first
Newton step overshot to the other rail, so each step is limited to 0.2 mV. One sample takes 60
to 74 s of CPU at ss_cold, against 4 s with bench sources for the logic.

A read error of 9 uV at ff_cold was refused by the sign-off as a figure that seems to lack its
unit's prefix, so the offset bench lists read_error_mv as printed as it is.

The start-up bench runs the whole IP with its logic, with clocks, test pins and reset held low
through 100 ohm, in 30 s of CPU a corner. The start-up times match those with bench sources for
the logic: 0.80 us at tt and 0.84 us at ss_cold (sim).

7.12 Test-mode bench through the logic
--------------------------------------

The test-mode bench enters mode 11 from reset through the tm pins, with the clocks running, and
sh_ctrl drives every switch gate. Mode 11 starts at 500.5 ns and the bias read is the average from
1400 to 1500 ns.

The small-signal run needs the logic in its mode-11 state at the operating point. In the hold phase
the ck2 gating latch would need opposite settings in reset and in mode 11, so the operating point
is taken in a track phase (ck1 high, ck2 low), where the opaque latches are the ck1 gate and the
eight register masters. A ``.nodeset`` on those nodes alone gave mode 00 at tt, because ngspice
releases the nodesets after the first step of dynamic gmin stepping, whose conductance on every
node erases the latches. Keepers of 10 kohm on the high node of each latch held tt and ss_hot but
lost the state at ff_cold. Keepers of 1 kohm on both nodes, open in the transient, hold it at every
corner. The bench checks that they carry no current (at most 0.4 uV across any keeper) and that
tmu, tmo and tmb are high and ph1 and ph2 low. No operating point falls back to a transient.

With eight trial points for the common-mode holds, the operating point lies within 0.75 mV of the
transient (13.2 mV at ss_hot with four). The test-loop margin is taken in the share phase of the
common-mode feedback, the heavier load of the two phases that alternate in mode 11. It reads
56.25, 60.38, 47.57 and 53.13 deg at tt, ss_hot, ss_cold and ff_cold, against 57.23, 60.78, 47.80
and 54.98 deg with bench sources for the gates (sim, drawn cells extracted). Each corner costs 79
to 95 s of CPU, of which about 60 s is the transient through reset.

7.13 Settle bench time step
---------------------------

The settle bench ran with a largest step of 1 ns, as the other transient benches do. A run of
the same deck with 0.1 ns gave 15.98 ns at tt against 20.55 ns, and one with 0.05 ns gave
15.98 ns again (ngspice on the deck of ``signoff sim signoff/sutor.toml settle --corner tt``,
the largest step changed by hand). The 1 ns steps damp and stretch the ringing after the slew, so
the last crossing of the 0.5 mV band came 4.6 ns late. The settle bench now uses 0.1 ns. At
ss_cold it gives 27.04 ns against 27.8 ns in run F (sim). The settling figures of run F and of
``make settle-worst`` (section 11.2) were taken with 1 ns steps and are pessimistic by up to
4.6 ns. The held samples of the other benches are read after the output has settled, and
are not moved by the step: the function bench at tt gave a held error of 0.1252 mV with
0.1 ns against 0.1255 mV with 1 ns (same method), so those benches keep 1 ns.

7.14 Sign-off time
------------------

Run G took 42.9 minutes of wall time and 248 CPU-minutes on 8 cores, with nothing else running:
30.1 minutes for the specification rows of signoff/sutor.toml, 11.4 minutes for its three
faults, and the rest for the tests, the layout and signoff/core.toml. Run H took 45.9 minutes
and 263 CPU-minutes, with 31.8 minutes for the rows and 12.9 for the faults. The table gives the time of
each bench's runs, read from their run folders (wall time of each run with eight runs side by
side).

==========  ======  ===============  ============
bench       runs    total (min)      each (s)
==========  ======  ===============  ============
offset      80      128.1            96
sfdr        4       31.6             474
model       4       20.7             311
settle      4       13.9             209
testmode    4       6.6              99
function    4       5.8              87
others      23      18.6             49
==========  ======  ===============  ============

The offset bench is three times over the plan's 30 s a sample, because its 1.5 us transient of
the whole circuit with the logic runs at every one of the 80 samples. The fault phase is long
because signoff gives each of the three faults two jobs, and the fault on the model reruns the
model bench at four corners in two rounds of about 5.5 minutes. A largest step of 0.2 ns in the
settle deck gave 16.00 ns at tt against 15.98 ns with 0.1 ns and saved 19 % of its time, and
``trtol=1`` with 1 ns steps gave 20.0 ns, so the settle deck keeps 0.1 ns.

7.15 Offset bench time
----------------------

The offset bench took 96 s a sample in run G. Its time was measured on the deck of ``signoff sim
signoff/sutor.toml offset --corner tt,ss_cold --samples 3 -j 2`` at commit 6900e33, run again in
ngspice with time stamps: at ss_cold sample 3 the 1.5 us transient took 44.5 s and the null search
11 s, in eight operating points of about 1.4 s each, all of them dynamic gmin stepping after a
failed plain Newton start. Most of the transient's 3737 time points lie at the clock edges. At each
end of a 0.125 ns clock ramp ngspice restarts at first order with a step of a few ps, which can
only double from one step to the next; between the edges the 1 ns largest step sets the rest. The
bench now differs in three points (commits 8d9590d, 1156cd0 and b990ed2):

* The transient takes ``trtol=100``, ``chgtol=1e-13`` and a 20 ns largest step. Its length, the
  start of mode 01 at 500.5 ns, the read over 1.4 to 1.5 us and the pads' ``.ic`` are as before.
* ``noopiter`` skips the plain Newton start of every operating point. An operating point then takes
  0.94 s against 1.45 s, and the transient starts from the same solution within 1 nV.
* The null search takes the four slopes of the output difference and the output loop's error, on
  the applied input and on the output loop's level, from one dc sweep of four points, of which only
  the first starts cold. It then steps with one operating point a step, updates the two main slopes
  by secant, and sweeps again where a step cuts an error by less than four times. It starts from
  the OTA's own input difference over the read's period, which leaves out the drop in the pad
  routes and lay nearer the null than the read in 55 of 80 samples. The search used two operating
  points a step, moved the level by twice its error, and ended on one more point: 588 cold
  solutions over the 80 samples (4 to 8 each), now 246 (2 to 4 each). The null and its limits are
  as before: output difference under 0.1 mV, output common mode within 0.5 mV of vcm, input steps
  of at most 0.2 mV, eight steps, and no figure for a residue of 1 mV or more. Level steps are now
  limited to 0.3 V.

The transient alone at ss_cold sample 3, with the other settings of each line as before (time
points tried and Newton iterations from ngspice; the read is the bench's, in mV):

====================================================  =========  ==========  =========
transient settings                                    points     iterations  read
====================================================  =========  ==========  =========
trtol 7, 1 ns (the bench before)                      3737       12150       -4.00901
trtol 7, 5 ns                                         2719       10086       -4.00922
trtol 50, 5 ns                                        1419       5820        -4.00991
trtol 100, 5 ns                                       1221       5179        -4.00830
trtol 50, 10 ns                                       1311       5574        -4.01054
trtol 100, chgtol 1e-13, 10 ns                        949        4373        -4.00837
trtol 200, chgtol 1e-13, 10 ns                        899        4273        -4.00826
trtol 100, chgtol 1e-13, 20 ns (kept)                 908        4272        -4.00940
trtol 50, 10 ns, minbreak 0.2 ns                      668        3445        -4.01000
====================================================  =========  ==========  =========

Tried and not kept:

* ``minbreak=0.2n`` drops the breakpoints at the ends of the clock ramps, and cut the transient to
  3445 iterations. In a run of all 80 samples at commit 8d9590d it stopped samples 16 and 17 at
  ss_cold with a time step too small at 849.49 ns, inside a falling ck1 ramp. Sample 16 stopped
  there also with 0.13 ns, with 5 ns steps and without ``noopiter``, and both pass without
  minbreak.
* Clocks from a smooth behavioural source, which sets no breakpoints: the steps passed over the
  edges and the run stopped with a time step too small at 599 ns.
* The KLU solver: 161968 iterations against 10086 with Sparse on the same deck.
* An earlier mode 01. The synchronisers need five ck1 edges after reset, and reset is already
  released before the first. With trtol 50, 5 ns steps and minbreak, clocks 90 ns earlier (first
  ck1 edge at 10.5 ns, reset released at 5 ns, read over 1.31 to 1.41 us) saved 1 % of the
  iterations, because the first hold costs few steps, and gave the same read within 0.01 uV. The
  bench keeps clocks.inc.
* The pads' ``.ic`` at 0.59 V, near their settled level at ss_cold, instead of 0.63 V: 0.6 % more
  iterations and 0.08 uV on the read (same settings). Each pad (20 pF behind about 6 kohm at
  ss_cold) follows the output common mode with a time constant of about 0.13 us, and mode 01 lasts
  1 us before the read.
* A shorter transient. At ss_cold sample 3 the read, averaged over the 100 ns up to each time, was
  -3.8940 mV at 1.0 us, -4.0090 mV at 1.5 us, -4.0222 mV at 2 us and -4.0237 mV at 3 us. It still
  moves 8.6 uV in the last 100 ns, so the length stays.
* Fewer saved vectors: the bench saves only the 12 vectors it reads, and its operating points read
  4 of them.

Both benches ran on the same 80 samples, 20 fixed seeds at each of the four corners: the new one as
``signoff sim signoff/sutor.toml offset --samples 20 -j 2`` at commit b990ed2, and the bench of
commit 6900e33 on the decks of that run's folders with its own body put back (the same deck text
that signoff writes for it), two runs at a time with ngspice. Every sample of both gave a figure.
Times are the wall time of each run, two side by side with other work on the machine:

=========  ============  ============  ============  ============  ============  ============
corner     worst error   worst error   time before   time after    read change   Vos change
           before (mV)   after (mV)    (s)           (s)           (uV)          (uV)
=========  ============  ============  ============  ============  ============  ============
tt         0.04331       0.04532       64.3          24.5          2.55          0.36
ss_hot     0.17448       0.17288       69.9          23.0          3.63          0.28
ss_cold    0.12789       0.12569       70.0          28.2          7.26          0.39
ff_cold    0.01986       0.01801       62.5          21.9          3.34          0.40
=========  ============  ============  ============  ============  ============  ============

The times are means over the 20 samples, and the changes the largest over them. The new bench's
runs took 18.7 to 36.6 s, the old one's 50.8 to 103.1 s. The worst samples were 5 at tt, 14 at
ss_hot and 18 at ss_cold before and after, and at ff_cold 18 before and 2 after. The read error of
any sample moved by at most 5.66 uV. The run of the new bench took 16.4 minutes for the 80 samples.
Pairs of runs started together, so that both saw the same load, gave the new bench 0.32 to 0.42 of
the time of the old one (sample 1 at each corner, wall time, load 11 to 13) and 0.35 to 0.40
(sample 2, CPU time, load 5 to 9). At ss_cold sample 2 the new bench took 21.3 s: 1.4 s to read the
deck, 16.2 s for the transient (4531 Newton iterations) and 3.7 s for the null (a sweep of 1.7 s
and two operating points). At run G's 96 s a sample these ratios would give 31 to 40 s; that was
not measured with eight runs side by side.

The read moved most at ss_cold sample 14, whose offset (9.24 mV) is among the largest. Two tight
runs of its transient, ``trtol=1`` with 0.5 ns steps and ``reltol=1e-4`` with the old steps, both
read 9.24244 mV: the bench before read 9.24308 mV and the new one 9.23582 mV. With ``trtol=100``
alone (20 ns steps) the read is 9.23934 mV, and with ``trtol=50`` alone 9.24687 mV. The error
follows the output common mode at the read, which the looser error estimate sets up to 0.7 mV off
through the output loop's switch edges. It is a few uV at ss_cold, within the 0.02 mV by which the
read was allowed to move in this comparison.

The looser transient did not hold on the circuits that followed. In run J one sample of 80
(ss_hot, sample 19) and in run K another (ss_cold, sample 7) stopped with a time step too small at
400.9 ns, on a ck1 edge, so the figure was lost and the row failed. The transient is back at the
default error estimate and 1 ns steps. The faster null search and ``noopiter`` stay, and run M
takes 54 s a sample on average (41 to 72 s, eight runs side by side) against a target of 40 s (listed as offset-bench-time).

7.16 Phase margin a turn high
-----------------------------

ngspice's ``cph`` unwraps the loop gain's phase from the lowest frequency, and near a notch of the
common-mode loop gain it can step a whole turn the wrong way. On the trial sizes of section 8.5 the
loop bench printed 410.6 and 422.6 deg for the common-mode loops, which would have passed a 45 deg
row whatever the loop did. Every phase margin (loop, test-mode and OTA-alone benches) is now the
principal angle of 180 deg plus the phase at the crossing, between -180 and 180 deg. The same
readings become 50.6 and 62.6 deg. The present sizes read 92.8 and 91.1 deg at ss_cold and ff_cold,
as before (sim at commit b606d26).

7.17 Small-signal holds out of step
-----------------------------------

The loop, open-loop and noise benches correct their DC holds from the common-mode errors of trial
operating points. Eight fixed steps left the trial sizes of section 8.5 27.9 to 44.2 mV off the
transient at ff_cold in the noise bench, because each correction moved the inputs' level by only a
tenth of the rule's step there. The steps now go on until every level is within 0.1 mV, up to 24
operating points. The same deck then lands within 1.17 mV (noise 290.5 uV, against 300.9 uV read
at the wrong operating point), and the present sizes within 0.05 mV (sim at commit b606d26).

8 Unmet rows
============

8.1 Noise
---------

The noise row is an estimate at 125 C: the sampled 2kT/Cs of both sides plus the hold-phase
``.noise`` from 1 kHz to 10 GHz.

Attempt 1, the first cut: 481 uVrms at tt and 125 C (sim), against 300. The spectrum has two
parts. Below 10 kHz about 134 uV rises as 1/f squared, from the leakage noise of the off
switches on the top plates (S2 gives 88 uV, the unity-gain switch tmu 115 uV). The main part lies
between 10 MHz and 1 GHz and peaks at 30 nV/sqrt(Hz) near 160 MHz, where the non-dominant pair of
the nested-Miller loop has a gain margin of about 8 dB. The sampled part is 116 uV.

Attempt 2, Cm1 doubled (40 um square) with the input pair, the stage-1 loads and the tail twice
as wide: the in-band density fell from 18 to 13 nV/sqrt(Hz), but the peak near 160 MHz stayed, and
the total rose to 489 uVrms (phase margin 67.5 deg).

Attempt 3, longer switch devices to cut their leakage noise (S2 PMOS 0.13 to 0.2 um, tmu PMOS
0.13 to 0.25 um): 480.89 uVrms both times (sim). The part below 1 MHz is about 154 uV and the part
above 1 MHz 441 uV, so the switches' leakage was not the main term.

With the sizes of run A (wider tails, section 3.3) the noise rose to 503 uV at tt and 543 uV at
ff_cold (125 C).

Attempt 4, guided by the design script's corrected model (section 9.2). The model gives 461 uV for
the sizes of run A at ff and 125 C, of which the stage-2 term is 345 uV. With the changes of
attempt 2 applied to the sizes of run A it gives 489 uV, the figure that attempt 2 gave in
simulation on the first cut. Cm2 now has 1.5 times the area (18.4 um square),
the stage-3 devices are 1.5 times as wide (M8 120 um, M10 45 um, at 1.5 times the current), and
the stage-2 pair twice as wide (12 um). The model gives 364 uV. Run C gives 406 uV at tt and
441 uV at ff_cold, settling 31.4 ns at ss_cold (from 34.4), and 2.61 mW (from 1.74). These sizes
were kept.

Attempt 5, attempt 4 with the stage-1 loads and their bias diode at 1 um: 394 uV at tt and
422 uV at ff_cold (run B). The offset read error at ss_hot rose to 0.498 mV, with 5 of 20
samples over the 0.3 mV of the offset row, so these sizes were not kept.

Attempt 6, the design script's search under the revised budget (section 9.5). Its
least-violation point gives 282 uV on the model at 1.97 mW for the OTA, and 369 uVrms at ff_cold
and 342 uVrms at tt (sim, both at 125 C, noise bench before the changes of section 7.9). The
same sizes break the operating point at ss_cold and leave the loop 56.4 deg of phase margin at tt
on the schematic (section 9.5), so they were not kept.

With the noise parts counted apart (section 7.9) the present sizes give 381 uVrms at tt,
360 uVrms at ss_hot and ss_cold and 405 uVrms at ff_cold (sim, 125 C). The OTA's own hold-phase
part is 366 to 390 uV of that, so the OTA alone is over the whole row.

Attempt 7, the redesign of section 8.5, met the row (281.5 uV at ff_cold in run L) but failed the
offset read at ss_hot, so it was not kept. Run M gives 415 uVrms at ff_cold and 390 uVrms at tt on the present sizes with the
full reset. The noise row stays on the pending list.

8.2 DC gain at ss_hot
---------------------

Attempt 1, the first cut: 51.7 dB at ss_hot with the stage-2 pair in triode.

Attempt 2, lower density of the load bias diode and wider tails (section 3.3): 65.7 dB (sim),
66.3 dB in run A.

Attempt 3, the same with the vcmi replica resistor at 50 um: 63.6 dB at ss_hot (sim), so it was
not kept.

Attempt 4, on the sizes of noise attempt 5: the input pair, the stage-2 pair and the stage-3
sinks at 1 um (twice as wide, the sinks 1.5 times), and the vcmi replica at 1 um. The model gave
71.5 dB at ss_hot and the open-loop bench 71.3 dB (sim). Settling at ss_cold rose to 37.2 ns,
and at ff_cold the loop bench found the output common-mode loop gain below 0 dB at every
frequency, with an operating-point check of 38.8 mV, so the loop's margin could not be measured.
These sizes were not kept, and the cause at ff_cold has not been traced.

Attempt 5, the same longer devices on the sizes of run C (without the 1 um stage-1 loads): the
open-loop bench gave 70.3 dB at ss_hot and the offset sigma at ss_hot fell from 3.9 to 2.1 mV
(sim, 20 samples), but settling at
ss_cold rose to 49.6 ns, the loop bench at tt found no crossing of the output common-mode loop,
and the noise deck's operating-point check at ff_cold read 269 mV (sim), so these sizes were not
kept either. In both attempts the output common-mode loop misbehaved at some corner once the
sinks were at 1 um, and the cause has not been traced.

Attempt 6, the design script's search (section 9.5): 63.8 dB at ss_hot (sim, open-loop bench),
from stage gains of 20.7, 20.9 and 22.2 dB, with 70.6 dB at tt and 75.5 dB at ff_cold. The search
chose 0.5 um input and stage-2 pairs and 0.2 to 0.3 um loads, stage-3 devices and sinks, because
short devices keep the sensing capacitors small, and at 125 C their output conductance sets the
gain. These sizes were not kept (section 9.5).

On the present sizes the settled start of the benches (section 7.9) puts the outputs at their
settled common mode instead of a level still climbing from the rail, and the open-loop bench gives
64.3 dB at ss_hot with the stage-2 pair 38 mV over its Vdsat (sim).

Attempt 7, the redesign of section 8.5, met the row (72.1 dB at ss_hot in run L) but failed the
offset read at ss_hot, so it was not kept. Run M gives 65.1 dB at ss_hot on the present sizes.
The row stays on the pending list.

8.3 Power against the plan's budget
-----------------------------------

Noise attempt 4 raised the power at tt to 2.61 mW in run C. The power row (3.6 mW) is met, but
the plan's budget of 2.4 mW for the whole circuit (design review, R4) is exceeded by 0.21 mW.

8.4 Switches at ss_cold
-----------------------

S1 and S3 miss their budgets at ss_cold (554 and 968 ohm in run A) and S1 also at ss_hot
(228 ohm). The held error, SFDR, phase margin and settling still meet their rows at ss_cold,
because the hold loop and the input source tolerate the higher Ron at 10 MS/s. The bootstrapped
S1 and S3 are on the pending list.

8.5 Seventh attempt on noise and gain
-------------------------------------

The seventh attempt followed the reviews of the drawn core and of the revised plan: the input pair
in moderate inversion at 1 um, the stage-1 loads at 1 um, Cm1 near 3 pF, stage 2 at about three
times its current with Cm2 near 1.75 pF, and the cross devices of the stage-2 loads wider than the
diodes. Every figure below is from ``signoff sim`` with the core drawn and extracted and the reset
in track, unless it says schematic. The table gives the sizes of the first complete point, t6.

=================  ===========  ======  =======================================
group              W            L       note
=================  ===========  ======  =======================================
input pair         24 um        1 um    8 fingers
stage-1 loads      25 um        1 um
stage-1 tail       78 um        1 um    13 x nb1
stage-2 pair       32 um        0.5 um
stage-2 loads      14.4 um      0.3 um  cross devices 15.68 um (1.089 x)
stage-2 tail       204 um       1 um    17 x nb2, nb2 diode doubled
stage-3 device     150 um       0.3 um
sinks              45 um        0.5 um  unchanged
Cm1, Cm2           44.7, 34.1   um      squares, about 3.0 and 1.75 pF
vcmi replica       3.7 um       1 um    the input pair's length
=================  ===========  ======  =======================================

The trials toward t6 were these.

- t1, the trial of the drawn core's review: 284.7 uV at ff_cold, but 68.2 dB at ss_hot.
- t2, t1 with a 5 um, 1 um pcm diode: o1 rose from 0.46 to 0.63 V at ss_hot, the stage-2 pair
  kept only 52 mV and the gain fell to 66.2 dB. Taken back.
- t3, t1 with the cross devices 9 % wider: 73.6 dB at ss_hot and 88.8 dB at ff_cold (stage 2
  35.5 dB), 285.1 uV, but 55.3 and 54.4 deg of phase margin at tt and ff_cold.
- t4, t3 with M8 at 180 um: 55.7 and 55.3 deg. Taken back.
- t5, 17 x nb1 in stage 1 and Cm2 at 1.5 pF: 60.1 and 56.0 deg, 74.5 dB, but 313 uV.
- t6, t5 with 13 x nb1 and Cm2 at 1.75 pF (table above).

With the full reset in track (section 3.4), t6 gave 277.9 uV at tt and 290.5 uV at ff_cold,
74.3 dB at ss_hot (stages 21.6, 28.5 and 24.2 dB) and 89.2 dB at ff_cold with stage 2 at
35.8 dB, and settled in 32.5 ns at ss_cold. Three rows failed. The differential phase margin was
55.6 deg at ss_cold, the first-stage common-mode loop 39.5 deg at ff_cold, and the test-mode loop
29.6 deg at ss_cold.

- Test-mode loop. The unity-gain switches xu1 and xu2 sit in the feedback path and form a pole
  with the input pair's gate, now near 0.2 pF. Three times as wide they took ss_cold from 29.6 to
  40.7 deg, ten times to 45.7 deg, and a 150 kohm pad route changed nothing (41.3 deg). The test
  loop stays about 15 deg under the hold loop, as it did in run G.
- Common-mode loops. A bisection at ff_cold put the loss on the stage-1 changes alone (the first
  loop from 90 to 48 deg), which couple the common modes of o1 and of the outputs through the
  threefold Cm1. CMFB sensing capacitors at twice the area (12.7 um) gave 58.6 and 72.0 deg at
  ff_cold for 1.1 deg of differential margin, and at half the area the loops lost their crossing
  at ss_cold.
- Stage-2 current 1.3 times (t6c): 63.5 and 65.4 deg at ss_cold and ff_cold, and the test loop
  47.8 deg at ss_cold with the threefold switches.
- A schematic probe of t6c found both tails in triode at every corner (t2 0.091 V against a
  Vdsat of 0.198 V at ss_hot, 0.043 V against 0.109 V at ss_cold, where I9 fell to 203 uA). The
  output common mode then sat 26 to 44 mV off vcm, because M8 fell short of the sinks' current
  and ctl2 rested 45 to 55 mV under ncm. Wider tails and a smaller pcm diode (t6e) raised t2 only
  to 0.14 V at ss_hot.

From t6c, with the threefold switches and the 12.7 um sensing capacitors, the tails were brought
into saturation and the noise recovered.

- u0, t6c as described: 298.75 uV at ff_cold, 74.68 dB at ss_hot, margins of at least 62.8 deg
  (differential), 57.2 deg (common mode) and 46.8 deg (test loop), 31.9 ns, but both tails in
  triode (t2 0.089 V against 0.198 V at ss_hot).
- u1 to u3, a smaller pcm diode, M6 at 56 um and wider tails (schematic probe only): the stage-2
  tail saturated at ss_hot, but not the input tail at ss_cold.
- u4 and u5, the input pair at 32 um and a longer vcmi replica resistor (38 um): every level
  fitted and the gain read 72.9 dB at ss_hot, but the noise rose to 325.2 uV at ff_cold and the
  test loop fell to 39.2 deg. With the tails saturated, I9 was no longer held down by its triode
  tail, and every stage-2 and stage-3 device gave about 13 % more noise.
- u6 to u8, the input pair back at 24 um and the stage-2 tail at 16 x nb2: 313.9 uV.
- u9, Cm1 and Cm2 at 1.2 times the area: 283.1 uV, with the input tail 6 mV under its Vdsat at
  ss_cold.
- u10, the vcmi replica resistor at 48 um and the pcm diode at 4 um: the last trial, below.

The last trial, u10, differs from t6 in the stage-1 tail (twice the width with its diode,
13 x nb1), the stage-2 pair (56 um), the stage-2 loads (24.32 um with the cross devices at
26.48 um), the stage-2 tail (16 x nb2), the stage-3 device (195 um, 8 x M7), Cm1 and Cm2 (53.5 and
40.8 um squares, about 4.3 and 2.5 pF), the pcm diode (4 um at 0.5 um) and the vcmi replica
resistor (48 um), with the CMFB sensing capacitors at 12.7 um and the unity-gain switches three
times as wide. Its sizes are given here only, because they were not kept.

=================  ===========  ======  =======================================
group              W            L       note
=================  ===========  ======  =======================================
input pair         24 um        1 um
stage-1 loads      25 um        1 um
stage-1 tail       156 um       1 um    13 x nb1 (diode 12 um)
stage-2 pair       56 um        0.5 um
stage-2 loads      24.32 um     0.3 um  cross devices 26.48 um (1.089 x)
stage-2 tail       192 um       1 um    16 x nb2 (diode 12 um)
stage-3 device     195 um       0.3 um  8 x M7
sinks              45 um        0.5 um
=================  ===========  ======  =======================================

Run L (and run K before it) gave u10 these figures at tt, ss_hot, ss_cold and ff_cold, drawn core
extracted: noise 260.9, 248.7, 248.7 and 281.5 uV (125 C), DC gain 82.9, 72.1, 85.9 and 88.9 dB
(stage 2 at 34.4 dB at ff_cold), phase margin 69.4, 70.0, 67.8 and 69.5 deg, common-mode margins
of at least 99.3 deg, settling 23.4, 28.2, 31.2 and 19.3 ns, held error at most 0.262 mV, 2.67 mW
at tt and an offset sigma of 1.19 mV over the 20 samples at tt. Both binding rows were met. The
offset read failed: at ss_hot 13 of the 20 samples read more than 0.3 mV off their internal
offset, up to 1.14 mV (sample 17), while the other corners stayed under 0.25 mV. The read is
taken in unity gain with the outputs at vcmi, and the offset is nulled with the outputs at vcm,
and with the stage-2 cross devices the offset follows the output common mode, which u10 also
leaves 26 to 53 mV off vcm in hold (loop bench). These sizes were therefore not kept, and the
netlists keep the sizes of run G.

Three further faults of u10 stand in the way. The stage-2 gain rests on the cross devices'
positive feedback, and the design script's model finds the stage-2 differential conductance
negative at ss_cold and ff_cold when the cross devices are allowed 5 % of mismatch, with no bench
figure yet to hold it on the mismatch samples. On bc91626, an earlier point of the same family,
the model bench's closed-loop fit left 3.96 % of rms error at ss_cold against its 3 % limit. And
the design script's model, calibrated on u10 for its noise (278.4 uV against the bench's
281.5 uV), reads 57.7 ns of settling against 31.2 ns and 76.4 dB at ss_hot against 72.1 dB, so
its search cannot yet size this family.

What would close the two rows, on this analysis: the u10 allocation for noise (stage 1 in
moderate inversion at 1 um, Cm1 near 4.3 pF, Cm2 near 2.5 pF, tails saturated), with the gain
taken without positive feedback, from 1 um sinks split between ctl2 and ncm and a longer stage-2
pair, and the output common mode brought to vcm by sizing M8 against the sinks at the ncm
density, so that the offset no longer depends on the output level. The design script's settling
and gain estimates must first be brought to within a few percent of the benches on u10.

9 Design script
===============

9.1 Mirror widths off their fixed point
---------------------------------------

The sized design put its poles 0.2 % off the chosen ones. The mirror diodes' widths were corrected
for the output's Vds with a gain taken at the uncorrected width, whose density differs. The
correction is now repeated until it settles, and the poles come back within 1e-7.

9.2 Bias currents and levels from the bias block
------------------------------------------------

The script first solved the constant-gm loop from the gm/ID tables, which gave the reference
current +41 % at ss_hot and -16 % at ff_cold, where the bias block gives +20 % and -8 %. It also
put every tail at a fixed 0.2 V and the stage-1 and output common modes at vcmi and vdd/2. In the
circuit each switched-capacitor loop holds its control node at its bias diode's voltage plus the
sensed common mode less the reference, so o1 sits below vcmi by Vsg3 less the Vsg of the pcm diode,
and the outputs move with Vgs10 less the Vgs of the ncm diode.

``make tables`` now also runs the bias block alone at each corner (``design/bias.sp``) and writes
its reference current, vcmi and resistor node to ``design/tables/bias.csv``. The script takes the
currents from there, computes vcmi for any size of the replica diode xd5 (now a sized parameter),
and solves each tail voltage with its pair's source bias. The density of the pcm diode sets the
stage-1 level and the replica's density sets vcmi, and both are search variables. The gm/ID sweep
now starts at a Vgs of 0.1 V, because wide tails at ff and 125 C ran below the old 0.2 V start.

The table below compares the script's model of the hand-tuned sizes with run A (open-loop and
loop benches).

=========  ==============  ==============  ===============  ===============  =============
corner     gain (dB)       phase (deg)     o1 (V)           outputs (V)      tail t1 (V)
           model / run A   model / run A   model / run A    model / run A    model / run A
=========  ==============  ==============  ===============  ===============  =============
tt         74.8 / 73.8     65.7 / 65.0     0.557 / 0.560    0.577 / 0.560    0.094 / 0.086
ss_hot     65.8 / 66.3     67.2 / 66.1     0.635 / 0.602    0.507 / 0.460    0.108 / 0.097
ss_cold    76.6 / 75.7     65.8 / 67.7     0.555 / 0.537    0.514 / 0.488    0.050 / 0.042
ff_cold    78.9 / 77.3     64.5 / 64.1     0.504 / 0.538    0.642 / 0.637    0.085 / 0.078
=========  ==============  ==============  ===============  ===============  =============

9.3 Settling estimate
---------------------

The script added the whole slewing time at ss_cold to the whole linear settling time at ss_hot.
For the hand-tuned sizes that gave 40.1 ns, against 34.4 ns from the settle bench at ss_cold in
run A, because the output leaves slewing when its error falls to the slew rate times the loop's
time constant, and settles linearly from there. The estimate now takes the two regimes in turn
(30.9 ns for the same sizes), and a test checks it against a slewing first-order loop.

9.4 No feasible design
----------------------

With the corrected model the search still lands no design that meets every limit of the model.
Each search below used the fixed seed, a population of 12 a variable and 150 generations
(``--maxiter 150 --popsize 12``), and took 11 minutes on four processes.

- Least power with the OTA at most 2.0 mW: 1.95 mW, settling 49.1 ns, noise 306 uV at 125 C,
  gain 74.5 dB at tt and 67.7 dB at ss_hot. The slew rate at ss_cold (12.5 V/us) is what misses.
- Least noise with the OTA at most 3.0 mW: the search ranks designs that miss any limit by the sum
  of their misses alone, so the objective has no pull until a design meets all the others. It
  ended at 520 uV.

At a fixed pole shape the OTA noise falls as the square root of its power, since every gm and
capacitor scales together. From the first design's 306 uV at 1.95 mW, the 235 uV of the noise
budget needs about 3.3 mW for the OTA, over its 2.0 mW budget in the design review (R4). The
noise and power budgets of the plan conflict at these settling and gain targets, on the model.
Until a design meets both, ``design/ota_sizes.spice`` holds the hand-tuned sizes, and the test
that the searched design meets its noise limit is an expected failure.

9.5 Search under the revised budget
-----------------------------------

The search now uses scipy's own constraint handling in differential evolution (fixed seed, least
OTA power as the objective) under an OTA budget of 3.0 mW and 3.4 mW for the whole IP at tt. Its
constraints hold every stage-1 and stage-2 device, tails included, 50 mV above Vdsat at every
corner, 72 dB of gain at every corner (76 dB at tt), settling within 30 ns, an input-pair area of
at least 7.5 um2 a device (from run C's 3.82 mV of offset sigma at 2 um2), a divider k of at least
0.72 in both common-mode loops on the model, and the output common mode within 7 mV of vdd/2. The
noise terms carry the stage-1 loads and the four common-mode-sensing loads of stage 2, and C1, C2
and the load include the sensing capacitors. The chosen point is written to
``design/ota_point.txt`` with a status line, and ``make sizes`` turns it into sizes in seconds.

With the whole stage-1 load on ctl1, C1 grew with the sensing capacitor that k asks for, and the
sizes grew without converging, so a quarter of each load sits on ctl1 and the rest on pcm in the
searched design. Half of the random trial points near the optimum still raise an error (no fixed
point, or a gm/ID outside the tables), which starves the search, and the search ranks points from
20 placement passes, which do not fully converge. Two runs from a warm start (250 and 220
generations, population 10, three processes) did not improve on the start point once it was
evaluated with the full 60 passes.

No point met every limit of the model. The recorded point is the least violation (alpha 2.26,
zeta 0.644, z1 10.5, z2 -3.4, omega_n 7.0e8 rad/s), and it misses settling, noise, both gain
limits, the phase margin at ff_cold, the stage-3 Vdsat, the output level and the pair area on the
model. In simulation its sizes gave (sim, schematic) 70.6 / 63.8 / 75.5 dB of gain at tt, ss_hot
and ff_cold, 56.4 and 55.5 deg of phase margin at tt and ff_cold, 33.9 ns of settling at tt,
2.26 mW and k of 0.79 to 0.83, and at ss_cold the open-loop, loop and settle benches found no
operating point (timestep too small). With the 1.5 deg that the drawn OTA costs (section 10.7),
the phase-margin row would be missed, and settling and gain would fall at tt. The netlists
therefore keep the hand-tuned sizes, ``make sizes`` writes the point's sizes to the build folder,
and the two tests of the searched design (its noise limit, and sizes equal to the committed file)
are expected failures.

9.6 Script held to the specification's rows
-------------------------------------------

The script is split into modules that each read on their own. ``design/size_ota.py`` is the
command line of ``make search`` and ``make sizes``, and the modules below do the work.

=======================  ==========================================================================
module                   contents
=======================  ==========================================================================
``ota_sizing.py``        design point to sizes, topology options, and the model at a corner
``ota_noise.py``         held-output noise estimate and its calibration on the noise bench
``ota_search.py``        constraints, penalty, differential evolution, nearest point of given sizes
``ota_report.py``        figures of a sized design, sizes file and point file
``noise_bench.py``       ``make noise-bench``: runs the noise bench and records its figures
=======================  ==========================================================================

The search minimises the power of the whole IP at tt. Its hard constraints are the specification's
rows with the design margins of the plan, and nothing else. They are listed in the table below.

==========================  ====================================================  ==============
constraint                  held by the model                                     row
==========================  ====================================================  ==============
settling                    <= 34 ns, 1 V step from the reset common mode          40 ns
DC gain                     >= 71 dB at tt, ss_hot, ss_cold and ff_cold            70 dB
noise                       <= 285 uVrms at 125 C, bcs capacitors, all parts       300 uVrms
phase margin                >= 58 deg at every corner                              55 deg
common-mode loops           >= 45 deg, both loops, every corner                    45 deg
test-mode loop              >= 45 deg with the pad behind 1.5 kohm, every corner   project row
output common mode          within 10 mV of vcm, every corner                      project row
power                       <= 3.5 mW for the whole IP at tt                       3.6 mW
pairs and loads             M1 and M7 at least 50 mV over Vdsat at ss_hot          dc_gain
tails                       M5 saturated at ss_hot                                 dc_gain
o1 window                   M3 and M6 50 mV over Vdsat, M9 saturated, at ss_hot     dc_gain
stage-2 conductance         >= 25 % of its plain value with 5 % cross mismatch      stability
==========================  ====================================================  ==============

Settling takes the slewing of half the 1 V step a side with the ss_cold currents, then the linear
settling of the slowest corner, and also each corner on its own, and holds the worst. The drift of
the open OTA in track is no longer added, because the OTA is reset in track. The 30 ns and 2 mV
stretch rows, the CMFB divider k, the offset estimate (run C's 3.82 mV at 2 um2, scaled by the
input pair's area), the plan's noise, power and load-ratio allocations and the input capacitance
are printed with the figures of a point and constrain nothing.

Each device group has its own channel length (input pair, stage-1 loads, stage-2 pair, stage-2
loads, stage-3 device, sinks and tails), taken from the swept lengths. M7 and M8 meet at one Vsg
whatever their lengths. C1, C2 and the load include the CMFB sensing capacitors read from
``ip/sh_cmfb.spice`` and the off capacitance of the reset switches xr1 and xr2 read from
``ip/sh_ota.spice`` (about 10 fF a node).

Three options of the netlist default to the present topology: the cross devices xm7b and xm7d
wider than the diodes (``ota_w7x``), part of each sink on ncm (``ota_w10f``) and part of each
stage-1 load on pcm (``ota_w3f``). The sizes file carries exactly the parameters that
``ip/sh_ota.spice`` and ``ip/sh_bias.spice`` use, and a test holds the two sets equal. With the
cross devices the stage-2 differential conductance is gds6 + gm7a + gds7a + gds7b - gm7b, and
the constraint keeps a quarter of gds6 + gds7a + gds7b with gm7b raised by 5 % for mismatch.

A trial point that fails to bias (no fixed point, a density outside the tables, any error of the
sizing) gets a penalty instead of an error, graded by the step at which it failed. The search
starts from the committed sizes: their nearest design point is fitted from the closed-loop poles
and zeros at ss_hot and the densities and lengths at tt.

9.7 Noise model and its calibration
-----------------------------------

The model counts the sampled 2kT/Cs of both sides at the corner's capacitance, the two flip
switches S3 at their 450 ohm budget in series with Cs, and the OTA's devices. Each device adds
its thermal drain noise (gamma from the tables) and its flicker noise, which ``make tables`` now
sweeps as the PSP model's drain flicker PSD at 1 Hz over ID (the kit's exponent efo is 1, so the
PSD falls as 1/f). The spectra are integrated through
the closed loop from 1 kHz to 10 GHz, as in the noise bench. The leakage of the off switches over
one hold (3 to 5 uV) is left out.

``make noise-bench`` runs ``signoff sim signoff/sutor.toml noise --corner tt,ss_hot,ss_cold,ff_cold
-j 2`` on the committed sizes (extracted OTA core, all at 125 C) and records the printed figures
in ``design/noise_bench.txt`` with the digest of the sizes file. The model scales the OTA's noise
power by one factor, the geometric mean over the recorded corners of the bench's hold part (less
the model's S3) over the model's OTA part. The factor is 1.046, so the uncalibrated OTA part read
2.2 % low. A record made on other sizes fails, and the target must be run again whenever
``design/ota_sizes.spice`` changes. The table below compares the calibrated model with the
recorded bench.

=========  ===============  ===============  ==================
corner     vn (uVrms)       hold part        error of vn
           bench / model    bench / model
=========  ===============  ===============  ==================
tt         387.1 / 387.1    372.6 / 372.6    -0.01 %
ss_hot     366.2 / 366.0    352.2 / 352.0    -0.06 %
ss_cold    366.2 / 366.0    352.2 / 352.0    -0.06 %
ff_cold    411.8 / 412.2    396.6 / 397.1    +0.10 %
=========  ===============  ===============  ==================

The noise constraint is the largest estimate of tt, ss and ff at 125 C, each with bcs capacitors.

9.8 Common-mode and test-mode loops on the model
------------------------------------------------

Each switched-capacitor loop acts in hold as its capacitive divider k (sensing capacitors against
the controlled gates and the share switches). The model solves the common-mode half-circuit at
o1, o2 and the output, with Cm1, Cm2 and the stage-2 pair's gate-drain capacitance between them.
The pairs' tails reject most of the common mode and the stage-2 loads act as diodes to it. Each
loop is broken at its control node with the other loop closed. The sampled nature of the loops,
the charge of the share switches and the refresh are not modelled, so the margins are those of a
continuous loop, and the output level is the systematic offset of the sink density against the
ncm diode.

The test-mode loop is the differential amplifier in unity gain with each output loaded by the
pad's 20 pF and 1 Mohm behind the 1.5 kohm rppd route (scaled for the corner), without the
(1 - beta) Cs share of the hold load. The model of the committed sizes gives 58.8 to 62.5 deg,
and a test shows that without the isolation resistor the margin falls under 45 deg.


9.9 Search on the specification's rows
--------------------------------------

The search ran with the fixed seed, the present topology, a population of 10 a variable and
250 generations on two processes, starting from the committed sizes (``size_ota.py --search
--workers 2 --maxiter 250 --popsize 10``). It evaluated 47690 points in 40 minutes, and about half
of them failed to bias. A sample of 300 random points in the search space shows why: 152 have no
fixed point (their node capacitances grow faster than their gm), 56 ask for a density outside the
tables, 2 for a gm/ID outside them, 18 for a sink finger under 0.3 um, 17 for a pole placement
that does not converge and 7 for a Cm2 under the gate-drain capacitance of M8. Only 48 biased.

No point met every constraint. The least violation (alpha 2.96, zeta 0.727, z1 3.85, z2 -2.37,
omega_n 6.46e8 rad/s, 2.10 mW for the whole IP) misses settling (37.6 ns against 34), the DC gain
(61.2 dB at ss_hot against 71) and the noise (304 uVrms against 285). Its figures on the model are
given in the table below, with the stage-1 and output common-mode loops in that order. It was
recorded in the build folder only, and the committed point and sizes are unchanged.

=========  =========  ==========  ==========  ==========  ==========  ==========
corner     gain (dB)  PM (deg)    CM loops    test loop   settling    o1 (V)
                                  (deg)       (deg)       (ns)
=========  =========  ==========  ==========  ==========  ==========  ==========
tt         68.3       61.6        92.6 / 117  57.1        20.9        0.566
ss_hot     61.2       60.7        93.8 / 119  56.5        23.8        0.605
ss_cold    71.9       63.3        92.5 / 117  58.5        32.1        0.590
ff_cold    73.8       63.1        92.2 / 115  58.4        18.2        0.533
=========  =========  ==========  ==========  ==========  ==========  ==========

The committed hand-tuned sizes give 65.9 dB at ss_hot and 412 uVrms (ff, 125 C) on the same
model, so the gain at ss_hot and the noise bind together in the present topology, as in the design
review (D3, E3).

A second search took the cross devices 10 % wider than the diodes (``--cross-ratio 1.1``, a
population of 10 and 150 generations, 21 minutes on two processes, 28690 points). It never
improved on its start, the nearest point of the committed sizes, which with the wider cross
devices gives 69.9 dB at ss_hot and 81.4 to 88.9 dB at the other corners, but 407 uVrms, and whose
stage-2 conductance turns negative at ff_cold with the 5 % mismatch allowance (stage 2 at
36.8 dB). Its placement converges within the 20 passes of a search point but not within the 60
of a rebuild, so ``make sizes`` reports that this point has no sizes. Neither search changes the
committed point or sizes.

The recorded point of section 9.5 keeps its values in the new point format. It has no fixed point
on the present model (M8 near weak inversion at 0.2 um, whose gate grows faster than its gm), so
``make sizes`` reports that it has no sizes and writes nothing until a new point is recorded.

10 Layout
=========

The cells sh_ota, sh_cmfb and sh_bias are drawn by ``layout/draw_cells.py`` from their own netlists
and the sizes file, so a resize needs only ``make layout``. Figures in this section come from
``signoff run signoff/core.toml -j 2`` (all four corners, extracted) and from ``signoff sim`` on
the whole-IP benches with the extracted cells, on the sizes of run C.

10.1 Dummies counted as devices
-------------------------------

The first drawing tied the gates of the dummy fingers to vss and their sources and drains to the
tail. LVS counted them as devices, because only a device whose drain, gate and source share one net
is dropped as shorted. Each dummy's gate now goes to its own source net (t1, t2 or vdda), and all
three cells match.

10.2 Short Metal4 trunks
------------------------

A net with a single track got a Metal4 trunk 0.4 um long, under the Metal4 minimum area (M4.d,
0.144 um2), in all three cells. Every trunk is now at least 1 um long.

10.3 Short gates
----------------

With gates under 0.3 um long, the widened gate-contact poly beside the channel broke Gat.d and
Cnt.f (seen with l = 0.13 um in a copy with other sizes). The contact poly now widens only 0.3 um
below the channel.

10.4 Stage-2 Vdsat under extraction
-----------------------------------

The open-loop bench read the Vdsat of xm6p from the device itself. The extracted OTA numbers its
devices afresh, so the probe failed and the bench gave no figure, the DC gain included. A device
of the same size now follows xm6p's gate, drain and source through unity followers and gives the
Vdsat. On the schematic it agrees with the device to 0 uV at tt.

10.5 Common modes in the OTA-alone bench
----------------------------------------

The first OTA-alone bench held both common modes with rhigh dividers, which put o1 one load Vsg
below vdda (0.39 V at ss_cold instead of about 0.63 V under the stage-1 loop). That starved the
stage-2 tail and gave a 16 deg phase margin. Five-transistor amplifiers of kit devices now hold o1
0.1 V under vcmi and the outputs at vdd/2, and the margin is 64.1 to 67.5 deg over the four
corners, in line with the hold loop.

10.6 Phases in the CMFB-alone bench
-----------------------------------

The first CMFB-alone bench let cp1 and cp2 overlap for most of a period, which tied ctl to the bias
level. With 1 ns of non-overlap the settled ctl lies 3.7 to 8.5 mV from its ideal level on the
extraction. The schematic gives 3.3 mV at tt and 10.36 mV at ff_cold, over the 10 mV of the row,
so the share switches' charge leaves little margin at ff_cold.

10.7 Wiring capacitance
-----------------------

The first drawing had 597 fF of wiring in the OTA, with o2p at 124 fF against a 10 fF estimate,
and the loop phase margin at tt fell from 64.7 deg (schematic) to 61.3 deg. A wider pitch (tracks
1.0 um, trunks 1.4 um) brought the wiring to 443 fF, and trunks on the left, so that each track
ends at its last terminal, to 356 fF. The loop margin is then 63.2 deg at tt and 63.0 deg at
ff_cold, and the test-mode loop margin 47.8 deg at ss_cold (49.5 deg on the schematic).

The routing is not mirror-symmetric. The halves differ by 2 to 4 fF on o1, o2 and the outputs,
and o2p couples 22.4 fF to o2n, mostly through the interleaved stage-3 gate straps.

11 Recorded runs outside CI
===========================

11.1 Corner crossings
---------------------

``make crossings JOBS=3`` ran each block's shortest bench at the three crossings of
``benches/crossings.toml`` on the circuit of commit 119c1dc, which is the present circuit (drawn
cells extracted). The test-mode bench then still drove the switch gates from bench sources. The
corner ff_hot_low is ff at 1.08 V and 125 C with typical passives, ss_hot_bcs is ss_hot with bcs
passives, and ff_cold_wcs is ff_cold with wcs passives. The table gives each figure with its row.

==================================  ===========  ===========  ===========  ============
figure (row)                        ff_hot_low   ss_hot_bcs   ff_cold_wcs  limit
==================================  ===========  ===========  ===========  ============
start-up (us), startup              0.872        0.936        0.942        <= 10
DC gain (dB), dc_gain               63.1         61.0         77.7         >= 70
stage-2 pair margin (mV)            108          10.7         527          >= 0
phase margin (deg)                  64.8         62.7         63.2         >= 55
common-mode margin (deg)            92.5         91.1         93.7         >= 45
S1 / S2 / S3 Ron (ohm)              111/321/200  228/727/408  67/313/118   150/2000/450
test-mode loop margin (deg)         60.2         58.2         58.1         >= 45
bias read error (%)                 0.72         1.47         1.76         <= 5
held error (mV), function           2.39         1.11         0.074        <= 1.0
==================================  ===========  ===========  ===========  ============

Three rows are missed at a crossing, all at 125 C. The DC gain misses at both hot crossings, as it
does at ss_hot. The held error misses at both (2.39 mV at ff_hot_low, from one of the eight levels,
and 1.11 mV at ss_hot_bcs), and S1 misses at ss_hot_bcs as it does at ss_hot. The stage-2 pair
keeps only 10.7 mV over its Vdsat at ss_hot_bcs. None of these was mended, and the cause of the
held error at the hot crossings has not been traced. They are on the pending list under the
corner crossings.

A second run on the split sink of section 4.6 gave the same misses (held error 2.32 and 1.16 mV,
DC gain 63.1 and 60.9 dB) and an output common mode 16.5 mV from vcm at ss_hot_bcs.

``make crossings JOBS=2`` ran again on the present sizes with the full reset of section 3.4
(commit 5834947, drawn cells extracted, the test-mode bench driven by the logic). The table gives
the figures.

==================================  ===========  ===========  ===========  ============
figure (row)                        ff_hot_low   ss_hot_bcs   ff_cold_wcs  limit
==================================  ===========  ===========  ===========  ============
start-up (us), startup              0.872        0.936        0.942        <= 10
DC gain (dB), dc_gain               63.3         61.1         77.7         >= 70
stage-2 pair margin (mV)            111          11.4         527          >= 0
phase margin (deg)                  63.5         61.1         61.7         >= 55
common-mode margin (deg)            92.6         91.4         93.7         >= 45
S1 / S2 / S3 Ron (ohm)              111/321/200  228/727/408  67/313/118   150/2000/450
test-mode loop margin (deg)         58.5         56.4         54.8         >= 45
bias read error (%)                 0.72         1.47         1.76         <= 5
held error (mV), function           0.434        0.574        0.081        <= 1.0
top plates beyond the rails (mV)    -121         -56          -296         <= 0
==================================  ===========  ===========  ===========  ============

The reset mends the held error at both hot crossings (from 2.39 and 1.11 mV). The DC gain still
misses at both hot crossings and S1 at ss_hot_bcs, as at ss_hot, and these stay listed.

11.2 Settling at the largest offset
-----------------------------------

``benches/settle_worst.py`` took the fixed-seed offset samples of run D (same circuit as now),
chose at each corner the sample whose internal offset is largest in magnitude, and ran the settle
bench on that sample's draw. The settle bench and the offset bench hold the same netlist of the
IP, so the same seed is taken to give the same mismatch draw; this was not checked device by
device. The runs were started by hand per corner with ``--offset-runs``, as ``make settle-worst``
would run them one after another.

========  ======  ===========  ============
corner    sample  Vos (mV)     settle (ns)
========  ======  ===========  ============
tt        20      -5.24        21.8
ss_hot    13      -5.64        20.9
ss_cold   20      -5.29        29.9
ff_cold   20      -5.25        19.9
========  ======  ===========  ============

Every corner settles within the 40 ns of the row, and ss_cold keeps 10 ns of margin, so the
stage-1 reset switch in track that the plan keeps as an option was not added. Against the settle
bench without mismatch (run F) the largest offset adds 1.3 ns at tt and 2.1 ns at ss_cold.


These runs used the settle bench's earlier 1 ns largest step (section 7.13). The same target was
run again with the 0.1 ns step on the offset samples of run H (same circuit and seeds), each corner
with ``benches/settle_worst.py --corners CORNER --jobs 2 --offset-runs`` on run H's offset folders.
It chose the same samples.

========  ======  ===========  ============  ===================
corner    sample  Vos (mV)     settle (ns)   without mismatch
========  ======  ===========  ============  ===================
tt        20      -5.24        17.20         15.98
ss_hot    13      -5.64        16.24         16.24
ss_cold   20      -5.29        29.25         27.04
ff_cold   20      -5.25        16.52         15.05
========  ======  ===========  ============  ===================

The largest offset adds up to 2.2 ns, and ss_cold keeps 10.8 ns of margin to the 40 ns row.

With the full reset in track the same target ran on run M's offset samples, one corner at a time
(``benches/settle_worst.py --corners CORNER --jobs 2 --offset-runs`` on run M's offset folders).
It gave 15.13 ns at tt (sample 4, -7.44 mV) and 16.66 ns at ss_hot (sample 4, -7.75 mV), against
14.56 and 16.28 ns without mismatch. The runs at ss_cold and ff_cold (sample 13 each) were stopped
before they ended, so they are not recorded.

12 Real-number model
====================

12.1 Parameters and agreement
-----------------------------

The bench ``model`` (``benches/model.py``) builds one ngspice deck at the corner from the hold
configuration of the loop, open-loop and noise benches, with the kit's models and cells from the
sign-off's header and netlist. A series of held levels and a 1 V slew step injected at the OTA's
inputs give the track-phase jump (fitted as a cubic of the jump over five tracks), the slew rate
and the delay from ck2 to ph2. Three poles and two zeros are fitted to T/(1 + T) of the loop
bench's loop gain between 0.1 and 500 MHz (rms error at most 3 %). The gain error comes from the
DC gain and the feedback factor (the loop gain over the open-loop gain at 1 MHz), the offset from
the held outputs, and the noise from the noise bench's method at the corner's own temperature.
The bench then runs the settle bench's deck at the same corner, and the model in Icarus on the
settle row's input sequence and on a 4096-point coherent sine (bin 321, 0.9 Vpp). No parameter
is taken from the transistor step that the model is compared with.

12.2 Restart from rest
----------------------

The first model slewed at a constant rate until the remaining error fell to the slew rate over
the steepest slope of the closed-loop step response, and then settled from rest as that response.
Against the converged transistor step it missed by 9.7 % at tt, 11.9 % at ss_hot and 35 % at
ss_cold. The transistor output keeps slewing down to a few hundred millivolts of error and then
slows smoothly, which a restart from rest cannot follow. The model now feeds the closed loop a ramp
at the measured slew rate, so the output leaves the slewing with the lag that the loop gives it,
and the error after the ramp is a closed-form difference of the integrated step error.

12.3 Parameters lost on the way to Icarus
-----------------------------------------

The slew rates were first passed to iverilog as numpy representations (``np.float64(...)``),
which it ignored without a message, so the model kept its default of 0.2 V/ns. The bench now
passes plain numbers and checks every parameter that the testbench prints back.

12.4 Decks at the wrong supply
------------------------------

The bench's decks took the benches' own ``.param vdd=1.2 vddd=1.2`` after the sign-off header's
corner values, and the last ``.param`` wins in ngspice, so every corner was simulated at 1.2 V.
At ss_cold the transistor step settled in 23.7 ns instead of the settle bench's 27.0 ns. The decks
now set the corner's supplies after the benches' lines, and the bench fails when the supply that a
deck reads is more than 1 mV off the corner's. The figures below come from
``signoff sim signoff/sutor.toml model --corner CORNER`` at each corner after this fix.

The table gives the model's settling time against the transistors'.

========  ===============  ====================  ===========  =========  =========
corner    model (ns)       transistors (ns)      error (%)    SFDR (dB)  SNDR (dB)
========  ===============  ====================  ===========  =========  =========
tt        15.46            15.98                 3.25         84.2       59.6
ss_hot    16.31            16.24                 0.46         83.5       58.9
ss_cold   25.10            27.04                 7.17         85.8       61.2
ff_cold   15.55            15.05                 3.29         84.6       60.0
========  ===============  ====================  ===========  =========  =========

Most of the remaining error at ss_cold is a slow tail of the transistors without ringing, which
the third-order model does not carry. The poles moved little with the held level: at +0.5 V (tt)
they were -0.797 and -0.624 +- 1.019j rad/ns, against -0.802 and -0.619 +- 1.038j at zero. The
model has no static nonlinearity, so its SFDR is set by its noise, not by distortion, and says
nothing about the switches' distortion that limits the transistors at ss_cold. Each corner took
about 4 minutes of one core, of which the transistor step takes about 2 to 3.

12.5 Planted fault on the model
-------------------------------

The circuit fault on the model must move a figure of the model so that a model row fails, while
every row passes without it. Four slips in the schematic blocks were tried at tt first, each in a
scratch copy with ``signoff sim signoff/sutor.toml model --corner tt`` (before the supply fix of
section 12.4, so at 1.2 V), and none made a model row fail.

* Both sampling capacitors typed 2.5765 um long (0.1 pF): beta fell from 0.961 to 0.717, the model
  gave 20.70 ns against the transistors' 20.00 ns, and the noise rose from 336 to 443 uVrms.
* S3 at a tenth of its width: 19.69 ns against 18.63 ns.
* S3's PMOS gates on ph2 instead of ph2b: the offset became 49.3 mV, and the model gave 16.29 ns
  against 14.76 ns, an error of 10.3 %, too close to the row's 10 % to serve as a test.
* The pad routes' PMOS gates on tmo, which leaves the routes closed in normal operation: 16.58 ns
  against 16.83 ns.

The planted fault cm1_double_area draws both Cm1 capacitors at twice their area (39.6 um squares),
as if the capacitance of both halves had been given to each. Its layout still passes DRC and LVS
(``signoff run signoff/core.toml --only drc,lvs`` on the copy). The model bench on the copy gave
35.29 ns for the model against 36.12 ns for the transistors at tt, and 51.73 ns against 56.80 ns
at ss_cold, so the model follows the fault (8.9 % apart) and the row model_settle_time (the
settling row's 40 ns on the model's figure) fails at ss_cold.

With the reset in track the hold no longer slews from the previous sample, and in run M the fault
cm1_double_area gave 39.2 ns of model settling at ss_cold (37.3, 28.7 and 22.5 ns at the other
corners), under the 40 ns it must exceed. It stays in as a listed miss, and no planted circuit
fault moves a model figure now.
