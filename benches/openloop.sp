Sutor openloop: OTA differential gain in the hold configuration
* ==============================================================================
* openloop.sp         Open-loop DC gain, common-mode loops acting
* ==============================================================================
.include hold.inc

* ------------------------------------------------------------------------------
* Replica of xm6p
* ------------------------------------------------------------------------------
* The extracted OTA numbers its devices afresh, so xm6p itself cannot be probed.
* A device of the same size follows its gate, drain and source through unity
* followers, which read the nodes without loading them, and gives its Vdsat.
ereplica_g replica_g 0 o1n 0 1
ereplica_d replica_d 0 xota.o2p 0 1
ereplica_s replica_s 0 xota.t2 0 1
xreplica6 replica_d replica_g replica_s 0 sg13_lv_nmos w={ota_w6} l={ota_l6} ng={ota_ng6}

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(xota.t1)
save v(xota.o2p) v(xota.o2n) v(xota.t2) @n.xreplica6.nsg13_lv_nmos[vdss]
run
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Stage-2 pair headroom at the held operating point
* ------------------------------------------------------------------------------
* Vds over Vdsat of xm6p, read from its replica. Below zero the pair leaves
* saturation and the gain falls, as it did at ss_hot on the first cut.
let m6_vdsat = @n.xreplica6.nsg13_lv_nmos[vdss]
if length(m6_vdsat) <> 1
  echo "openloop: no Vdsat of the xm6p replica"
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

* Each stage inverts, so its gain is taken between the halves that it drives
let stage1 = db((v(o1n) - v(o1p)) / (v(xp_amp) - v(xn_amp)))
let stage2 = db((v(xota.o2p) - v(xota.o2n)) / (v(o1n) - v(o1p)))
let stage3 = db((v(outn) - v(outp)) / (v(xota.o2p) - v(xota.o2n)))
meas ac stage1_db find stage1 at=10
meas ac stage2_db find stage2 at=10
meas ac stage3_db find stage3 at=10
let output_cm = (v(outp) + v(outn)) / 2
.endc
.end
