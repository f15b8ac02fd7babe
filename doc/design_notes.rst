=================================
Sutor sample-and-hold design notes
=================================

1 Purpose
=========

These notes keep each design failure met while the first cut was built, with its cause and its
fix, and the attempts made on rows that are still unmet. Figures name the run that gave them. A run
named "sim" is ``signoff sim signoff/sutor.toml BENCH --corner CORNER`` on the schematic.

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
intends, because the replica diode xd5 runs at a lower density than the input pair. The replica
width is to follow the pair's density through the generated sizes.

4 Common-mode feedback
======================

4.1 Slow start of the switched-capacitor loops
----------------------------------------------

With 40 fF refreshed capacitors the loops needed several microseconds to charge from zero, which
made every whole-circuit bench long. The refreshed capacitors are now about 100 fF, near the
sensing capacitors, and the benches start the loop nodes near their settled levels with ``.ic``.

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
error of the offset read to 9.2 uV or less over 20 samples.

6 Logic
=======

6.1 Early phase too short at ff_cold
------------------------------------

The kit's shortest delay cells gave too short a gap between the early phase ph1e and ph1 at
ff_cold (0.10 ns with sg13g2_dlygate4sd1, 0.14 ns with sd2). ph1 now passes sg13g2_dlygate4sd3,
which gives at least 0.251 ns at ff_cold.

6.2 Names lost in synthesis
---------------------------

``opt_clean -purge`` removed the names of the driver nets that the analog blocks connect to. The
build keeps those nets and no longer purges.

6.3 Kit path in the build
-------------------------

The logic build failed without ``PDK_ROOT``, because it reads the kit's Liberty. It now stops with
a message naming the variable.

7 Benches
=========

7.1 Simulation time of the whole circuit
----------------------------------------

With reltol 1e-4 and a 0.1 ns maximum step the function bench took 4 minutes for 1.2 us. With
reltol 1e-3 and a 1 ns maximum step it takes 96 s at tt, and its held error is 0.132 mV. The two
settings have not yet been compared on the same held samples.

7.2 Loop holds lost to leakage
------------------------------

Holding the switched-capacitor nodes through 1 Tohm left their operating point to the off
switches' leakage, and the loop rails. Each loop capacitor now has 1 Gohm beside it, and the hold
levels are corrected over four trial operating points. The loop bench prints the operating-point
check (3.8 mV at tt, sim).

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

The noise row stays on the pending list with its figure.
