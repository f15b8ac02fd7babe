Sutor openloop: OTA differential gain in the hold configuration
* ==============================================================================
* openloop.sp         Open-loop DC gain, common-mode loops acting
* ==============================================================================
.include hold.inc

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(xota.t1)
run
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Gain from the amplifier's own inputs to its outputs
* ------------------------------------------------------------------------------
* Read at 10 Hz, far below the amplifier's first pole and independent of the
* loop around it, so the holds' 200 Hz pole does not enter.
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
alter @vbreakn[acphase] = 180
ac dec 10 10 1k
let gain = (v(outp) - v(outn)) / (v(xp_amp) - v(xn_amp))
let magnitude = db(gain)
meas ac gain_db find magnitude at=10
meas ac gain_1k_db find magnitude at=1k
let output_cm = (v(outp) + v(outn)) / 2
.endc
.end
