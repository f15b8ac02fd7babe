# Sutor sample-and-hold

Sutor is a fully differential, bottom-plate flip-around sample-and-hold on IHP SG13G2 for the front
of a 10-bit, 10 MS/s pipelined ADC. A three-stage nested-Miller OTA closes the hold loop around two
1 pF MIM sampling capacitors. Two switched-capacitor loops set the common mode of the first stage and
of the outputs, and a constant-gm block biases everything. An analog test mode closes the OTA in
unity gain and routes its outputs and a bias-current copy to tester pads. The circuit runs from
1.2 V (1.08 to 1.32 V) over -40 to 125 C, and settles a 1 V differential step to 0.05 % within the
40 ns hold phase.

This is a first cut on the schematic. Nothing is drawn yet, and the sign-off ends SIGNOFF OPEN with
the open items of `signoff/pending`.

## 1 Block diagram

The diagram shows the inp side of the differential path and lists the shared blocks. S2 opens
first (ph1e), so the charge sampled on Cs does not depend on the input.

```
           S1 (ph1)           Cs = 1 pF              +-------------+
   inp ------[==]------+------||-------+-- xn -------|    sh_ota   |
                       |               |             |  NMC OTA    +---+--- outp (1 pF load)
                       |          S2 (ph1e)          |  3 stages   |   |
                       |               |             +-------------+   |
                       |             vcmi               |      |       |
                       |                              ctl1    ctl2     |
                       +------------[==]---------------------------------+
                                 S3 (ph2)
   The inn side is the mirror image: its capacitor drives xp and flips around outn.

   sh_cmfb (x2)  switched-capacitor common-mode loops on the stage-1 nodes (ctl1) and the outputs (ctl2)
   sh_bias       constant-gm reference on rppd, start-up, vcmi replica, 10 uA test copy
   sh_ctrl       phase shaping (ph1e, ph1, ph2), test-mode decode, reset synchroniser
   sh_testmux    unity-gain closure (tmu), crossed pad routes with 1.5 kohm (tmo), bias route (tmb)
```

## 2 Pins

The top level is the subcircuit `sutor_sh` in `ip/sutor_sh.spice`.

| pin | direction | function |
|---|---|---|
| vdda, vddd, vss | supply | analog and logic supplies, 1.2 V nominal, one ground |
| inp, inn | in | differential input, common mode at vcm |
| outp, outn | out | held differential output, 1 pF load each |
| vcm | in | output common-mode reference, vdd/2 |
| ck1, ck2 | in | track and hold clocks, 10 MHz, non-overlapping |
| tm0, tm1 | in | test mode, static |
| rst_n | in | reset of the control logic, active low |
| atp, atn | out | test pads: held output in test mode, atp - atn = +Vos |
| atb | out | test pad: 10 uA bias copy in test mode |

The test pins select one of four modes.

| tm1 tm0 | mode |
|---|---|
| 00 | normal sampling and holding |
| 01 | OTA in unity gain, outputs routed crossed to atp and atn (offset read) |
| 10 | bias copy routed to atb |
| 11 | both routes |

## 3 Results

The figures below come from the schematic (every analog block as transistors, estimated wire loads,
no layout). They were made by the sign-off run `signoff run signoff/sutor.toml -j 7` on commit
778a96a, called run C in the design notes. The noise figures are estimates at 125 C from `.noise`,
because ngspice has no periodic noise analysis.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| held error (mV) | <= 1.0 | 0.119 | 0.430 | 0.098 | 0.068 | met |
| settling, 0.05 % (ns) | <= 40 | 17.2 | 19.3 | 31.4 | 17.3 | met; stretch 30 missed at ss_cold |
| phase margin (deg) | >= 55 | 64.7 | 66.1 | 67.1 | 64.5 | met |
| common-mode phase margin (deg) | >= 45 | 94.6 | 90.6 | 91.3 | 98.1 | met |
| start-up (us) | <= 10 | 0.80 | 0.91 | 0.84 | 0.79 | met |
| DC gain (dB) | >= 70 | 73.5 | 65.7 | 75.7 | 77.7 | missed at ss_hot |
| SFDR (dB) | >= 60 | 86.6 | 76.5 | 66.3 | 100.6 | met |
| noise at 125 C (uVrms) | <= 300 | 406 | 377 | 377 | 441 | missed |
| power (mW) | <= 3.6 | 2.61 | | | | met |
| offset read error, worst of 20 (mV) | <= 0.3 | 0.068 | 0.181 | 0.092 | 0.029 | met |
| offset sigma, 20 samples (mV) | stretch <= 2 | 3.82 | | | | stretch missed |
| switch S1 Ron (ohm) | <= 150 | 124 | 228 | 554 | 67 | missed at ss_hot, ss_cold |
| switch S2 Ron at vcmi (ohm) | <= 2000 | 525 | 727 | 1576 | 313 | met |
| switch S3 Ron (ohm) | <= 450 | 219 | 408 | 968 | 118 | missed at ss_cold |
| test-mode loop phase margin (deg) | >= 45 | 58.8 | 61.4 | 49.5 | 56.5 | met |
| bias read error at atb (%) | <= 5 | 0.16 | 1.14 | 1.29 | 1.59 | met |
| stage-2 pair Vds over Vdsat (mV) | >= 0 | 293 | 79.7 | 274 | 469 | met |
| held point against transient, loop and open-loop benches (mV) | <= 5 | 0.13 | 0.91 | 0.15 | 0.03 | met |
| held point against transient, noise bench at 125 C (mV) | <= 5 | 1.32 | 0.91 | 0.91 | 1.74 | met |

The last three rows were added after run C, with eight trial operating points in the AC and
noise benches instead of four. Their figures come from `signoff sim signoff/sutor.toml openloop`
and `signoff sim signoff/sutor.toml noise loop`, each with `--corner tt,ss_hot,ss_cold,ff_cold`,
on the same circuit.

The model's settling agreement and the logic's bench, reset test and routed timing are not measured
yet, because the real-number model, the logic bench and the OpenROAD flow are not built.

## 4 Set-up

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Yosys and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

The main job samples and holds eight levels at the typical corner and prints the held samples:

```
make hold
```

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`make logic` rebuilds the kit-cell netlist of the control logic from `rtl/sh_ctrl.sv`, and `make tables`
sweeps the gm/ID tables and the bias block. `make search` runs the OTA design script's search (about
half an hour on three processes) and records the chosen point in `design/ota_point.txt`, whose
status line says whether the point meets every limit of the script's model. `make sizes` turns that
point into `design/ota_sizes.spice` in seconds, and a test checks that the committed file equals the
rebuilt one.

## 5 Files

| path | content |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | control logic and its Yosys build |
| `design/` | OTA design script, gm/ID tables and the sizes file |
| `benches/` | ngspice benches and the SFDR post-processing |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | design review and design notes |
| `tests/` | pytest tests and their cases |
