Sutor core_cmfb: CMFB alone, settled control level
* ==============================================================================
* core_cmfb.sp        CMFB alone: control level after settling
* ==============================================================================
.include ../ip/sh_cmfb.spice
.include ../design/ota_sizes.spice

.param vdd=1.2 vddd=1.2 step=0.02

vdda vdda 0 {vdd}

* ------------------------------------------------------------------------------
* Sensed nodes, reference and bias
* ------------------------------------------------------------------------------
* The sensed outputs sit 20 mV above vcm, so ctl must settle 20 mV above the
* ncm diode's level.
vsense sense_src 0 {vdd/2 + step}
rsp sense_src sp 50
rsn sense_src sn 50
vref ref_src 0 {vdd/2}
rref ref_src ref 10
ibias vdda bias 20u
xdiode bias bias 0 0 sg13_lv_nmos w={bias_ncm_w} l={bias_ncm_l} ng={bias_ncm_ng}

* ------------------------------------------------------------------------------
* Load: the stage-3 sinks' gates
* ------------------------------------------------------------------------------
xsinkp vdda ctl 0 0 sg13_lv_nmos w={ota_w10} l={ota_l10} ng={ota_ng10}
xsinkn vdda ctl 0 0 sg13_lv_nmos w={ota_w10} l={ota_l10} ng={ota_ng10}

* ------------------------------------------------------------------------------
* Refresh phases through 100 ohm
* ------------------------------------------------------------------------------
* cp1 follows ck1 and cp2 follows ck2, 10 MHz, 1 ns apart, 100 ps edges. The
* run starts inside cp2, so the operating point has every plate tied.
vcp1 cp1_src 0 pulse(0 {vddd} 49.9375n 0.125n 0.125n 48.875n 100n)
vcp1b cp1b_src 0 pulse({vddd} 0 49.9375n 0.125n 0.125n 48.875n 100n)
vcp2 cp2_src 0 pulse({vddd} 0 48.9375n 0.125n 0.125n 50.875n 100n)
vcp2b cp2b_src 0 pulse(0 {vddd} 48.9375n 0.125n 0.125n 50.875n 100n)
rcp1 cp1_src cp1 100
rcp1b cp1b_src cp1b 100
rcp2 cp2_src cp2 100
rcp2b cp2b_src cp2b 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xcmfb vdda 0 sp sn ref bias ctl cp1 cp1b cp2 cp2b sh_cmfb
.ic v(ctl)=0.5

* ctl is read 1 ns before the end of the last share phase (cp1).
.tran 0.1n 4u
.control
save v(ctl) v(bias)
run
meas tran ctl_final find v(ctl) at=3.998u
meas tran bias_final find v(bias) at=3.998u
let ctl_error_mv = 1000 * abs(ctl_final - bias_final - 0.02)
print ctl_error_mv
.endc
.end
