Sutor openloop: OTA differential gain in the hold configuration
* ==============================================================================
* openloop.sp         Open-loop DC gain, common-mode loops acting
* ==============================================================================
.include hold.inc

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(xota.t1)
save v(xota.o2p) v(xota.t2) @n.xota.xm6p.nsg13_lv_nmos[vdss]
run
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Stage-2 pair headroom at the held operating point
* ------------------------------------------------------------------------------
* Vds over Vdsat of xm6p; below zero the pair leaves saturation and the gain
* falls, as it did at ss_hot on the first cut.
let m6_vdsat = @n.xota.xm6p.nsg13_lv_nmos[vdss]
if length(m6_vdsat) <> 1
  echo "openloop: no Vdsat of xm6p"
  quit 1
end
let m6_margin_mv = 1000 * (v(xota.o2p) - v(xota.t2) - m6_vdsat)
print m6_margin_mv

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
