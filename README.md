# Sutor sample-and-hold

Sutor is a fully differential, bottom-plate flip-around sample-and-hold on IHP SG13G2 for the front
of a 10-bit, 10 MS/s pipelined ADC. A three-stage nested-Miller OTA closes the hold loop around two
1 pF MIM sampling capacitors. Two switched-capacitor loops set the common mode of the first stage and
of the outputs, and a constant-gm block biases everything. An analog test mode closes the OTA in
unity gain and routes its outputs and a bias-current copy to tester pads. The circuit runs from
1.2 V (1.08 to 1.32 V) over -40 to 125 C, and settles a 1 V differential step to 0.05 % within the
40 ns hold phase.

The OTA, the common-mode loop and the bias block are drawn and signed off extracted. The flip
network and the test multiplexer are not drawn yet. The logic is placed and routed by the kit's
stock OpenROAD flow for its timing rows, and the transistor benches simulate its kit-cell netlist.
A real-number model in Icarus carries the long spectra and is held to the transistors' settling.
The sign-off ends SIGNOFF OPEN with the open items of `signoff/pending`.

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
| atp, atn | out | test pads: held output in test mode, atp - atn = +Vos, read by a tester input of 1 Mohm or more to ground in parallel with 20 pF on each pad |
| atb | out | test pad: 10 uA bias copy in test mode |

The test pins select one of four modes.

| tm1 tm0 | mode |
|---|---|
| 00 | normal sampling and holding |
| 01 | OTA in unity gain, outputs routed crossed to atp and atn (offset read) |
| 10 | bias copy routed to atb |
| 11 | both routes |

## 3 Results

The figures below come from run M, `.ci/run` on a clean clone at commit 5834947, whose
`signoff run signoff/sutor.toml -j 8` simulated sh_ota, sh_cmfb and sh_bias from their extracted
layout (capacitance only) and the flip network, the test multiplexer and the logic from their
netlists with estimated wire loads. The OTA is reset in track on every stage. The model rows come
from the real-number model, whose parameters the same run took from block benches at each corner.
The noise figures are estimates at 125 C from `.noise`, because ngspice has no periodic noise
analysis. The datasheet (`doc/datasheet.rst`) gives every figure with its source, and the curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| held error, 8 levels within +-0.45 V differential (mV) | <= 1.0 | 0.128 | 0.349 | 0.108 | 0.084 | met |
| held error at ff, 1.08 V, 125 C, 8 levels within +-0.45 V differential (mV) | <= 1.0 |  |  |  | 0.576 | met |
| top plates beyond the rails, negative inside (mV) | <= 0 | -299 | -88 | -230 | -303 | met |
| settling, 0.05 % (ns) | <= 40 | 14.56 | 16.28 | 17.25 | 14.58 | met |
| phase margin (deg) | >= 55 | 61.3 | 63.3 | 62.3 | 59.0 | met |
| common-mode phase margin (deg) | >= 45 | 91.8 | 92.1 | 92.8 | 91.1 | met |
| start-up (us) | <= 10 | 0.80 | 0.91 | 0.84 | 0.78 | met |
| DC gain (dB) | >= 70 | 73.5 | 65.1 | 75.4 | 77.6 | missed at ss_hot |
| SFDR (dB) | >= 60 | 86.7 | 76.6 | 66.3 | 99.5 | met |
| noise at 125 C (uVrms) | <= 300 | 390 | 368 | 368 | 415 | missed at tt, ss_hot, ss_cold, ff_cold |
| power (mW) | <= 3.6 | 2.57 |  |  |  | met |
| offset read error, worst of 20 (mV) | <= 0.3 | 0.043 | 0.182 | 0.161 | 0.023 | met |
| offset sigma, 20 samples (mV) | stretch <= 2 | 4.10 |  |  |  | stretch missed |
| model settling against transistors (%) | <= 10 | 2.06 | 6.37 | 2.53 | 4.83 | met |
| model settling time (ns) | <= 40 | 14.26 | 15.24 | 16.82 | 13.87 | met |
| model SFDR, 4096 samples (dB) | >= 60 | 84.0 | 83.4 | 85.6 | 84.4 | met |
| switch S1 Ron (ohm) | <= 150 | 124 | 228 | 554 | 67 | missed at ss_hot, ss_cold |
| switch S2 Ron at vcmi (ohm) | <= 2000 | 525 | 727 | 1576 | 313 | met |
| switch S3 Ron (ohm) | <= 450 | 219 | 408 | 968 | 118 | missed at ss_cold |
| test-mode loop phase margin (deg) | >= 45 | 54.5 | 59.0 | 46.2 | 50.9 | met |
| bias read error at atb (%) | <= 5 | 0.16 | 1.14 | 1.28 | 1.59 | met |
| stage-2 pair Vds over Vdsat (mV) | >= 0 | 311.6 | 57.7 | 264.8 | 534.1 | met |
| held point against transient, worst of three benches (mV) | <= 5 | 0.07 | 0.04 | 0.04 | 0.05 | met |


The logic's rows are judged once. The table gives them from the same run.

| row | limit | figure | status |
|---|---|---|---|
| logic bench, failed checks | 0 | 0 | met |
| reset test, unknown outputs | 0 | 0 | met |
| stock OpenROAD flow, route violations | 0 | 0 | met |
| setup slack, slow and fast corners, 5 % derate (ns) | >= 0 | 47.79 | met |
| hold slack, slow and fast corners, 5 % derate (ns) | >= 0 | 0.116 | met |

The drawn cells were signed off by `signoff run signoff/core.toml -j 8` in the same run, with
zero DRC errors and an LVS match on each, ending SIGNOFF PASS. The table gives their areas and the
rows of each block alone, extracted.

| cell | area (um2) | block row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| sh_ota | 13012 | phase margin in unity gain (deg), >= 55 | 64.1 | 66.3 | 64.1 | 62.2 |
| sh_cmfb | 3733 | settled control level error (mV), <= 10 | 4.70 | 3.79 | 3.75 | 8.54 |
| sh_bias | 9914 | start-up (us), <= 10 | 0.80 | 0.91 | 0.84 | 0.78 |

Three of the four planted faults (S2's PMOS on the true phase, the test pins swapped in the logic,
and the MIM plates swapped in the layout) were caught in the same run. The fourth, Cm1 at twice its
area, was not: with the reset in track the model's settling reaches only 39.2 ns at ss_cold, and
the miss is listed. Settling at the fixed-seed sample with the largest offset (`make settle-worst`
on run M's samples) is 15.13 ns at tt and 16.66 ns at ss_hot; ss_cold and ff_cold were not
recorded. The corner crossings (`make crossings`) meet the held error everywhere and miss the DC
gain at both hot crossings and S1 with bcs passives at ss_hot (design notes, section 11).

## 4 Set-up

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Yosys,
Icarus Verilog, KLayout, Magic, Netgen, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

The main job samples and holds eight levels at the typical corner and prints the held samples:

```
make hold
```

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

Both commands work on a fresh clone, in either order. Each first builds what it needs: the Python
environment in `build/venv` from `requirements.txt` (PyPI must be reachable) and the drawn core in
`build/gds`. CI runs `make hold` first on its clean clone, then `make test`.

`make logic` rebuilds the kit-cell netlist of the control logic from `rtl/sh_ctrl.sv`, and `make tables`
sweeps the gm/ID tables (thermal and flicker noise included) and the bias block. `make search` runs
the OTA design script's search on two processes, starting from the committed sizes, and records the
chosen point in `design/ota_point.txt`, whose status line says whether the point meets every
constraint of the script's model. `make sizes` turns that point into sizes in `build/sizes/` in
seconds. `make noise-bench` runs the noise bench on the committed sizes and records the figures that
calibrate the script's noise model (`design/noise_bench.txt`); it must be run again whenever
`design/ota_sizes.spice` changes. The netlists take the hand-tuned sizes of
`design/ota_sizes.spice`, because the script's search lands no feasible point (design notes,
sections 8.5 and 9.9).

`make layout` draws the OTA, the common-mode loop and the bias block into `build/gds/`, `make rules`
checks LU.b and the wide-metal spacing on them, and `make plot` renders `doc/plots/core_layout.png`.
`make logic-flow` takes the logic through the stock OpenROAD flow into `build/flow/`, and
`make logic-compare` proves the routed netlist equivalent to `ip/sh_ctrl.spice`. After a sign-off
run, `make plots RUN="run name"` draws the datasheet's plots from its run folders.
Two runs are recorded outside CI: `make crossings` (each block's shortest bench at the corner
crossings of `benches/crossings.toml`) and `make settle-worst` (settling at the fixed-seed sample
with the largest offset).

## 5 Files

| path | content |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | control logic and its Yosys build |
| `verify/` | logic bench, its reference model, the reset test and their runner |
| `flow/` | stock OpenROAD flow of the logic and the netlist comparison |
| `model/` | real-number model and its testbench (Icarus) |
| `design/` | OTA design script, gm/ID tables, the recorded point and the sizes file |
| `layout/` | drawing script of the core cells, the rule check and the layout picture |
| `benches/` | ngspice benches, the SFDR post-processing and the recorded-run configurations |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | datasheet, design review, design notes, plots and their generator |
| `tests/` | pytest tests and their cases |
