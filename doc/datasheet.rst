===============================
Sutor sample-and-hold datasheet
===============================

1 Description
=============

Sutor is a fully differential, bottom-plate, flip-around sample-and-hold for the front of a
10-bit, 10 MS/s pipelined ADC on IHP SG13G2. Each side samples its input on a 1 pF MIM capacitor
while ck1 is high and flips that capacitor around a three-stage nested-Miller OTA while ck2 is
high, so the held output equals the sampled input with a gain of +1. Two switched-capacitor loops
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
     - test pads; in modes 01 and 11 V(atp) - V(atn) equals the OTA's input offset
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
