Sutor core_ota: OTA alone, open-loop gain and unity-feedback phase margin
* ==============================================================================
* core_ota.sp         OTA alone: open-loop gain and phase margin
* ==============================================================================
.include ../ip/sh_ota.spice

.param vdd=1.2

vdda vdda 0 {vdd}

* ------------------------------------------------------------------------------
* Tail and input references
* ------------------------------------------------------------------------------
* Diodes of the bias block's sizes, each fed the bias block's 20 uA, set the
* tails and the input common mode as the bias block would. The fixed 20 uA does
* not rise with temperature as the constant-gm current does, so the crossing at
* ss_hot is lower here than in the IP.
ibias1 vdda nb1 20u
xd1 nb1 nb1 0 0 sg13_lv_nmos w={bias_nb1_w} l={bias_nb1_l} ng={bias_nb1_ng}
ibias2 vdda nb2 20u
xd2 nb2 nb2 0 0 sg13_lv_nmos w={bias_nb2_w} l={bias_nb2_l} ng={bias_nb2_ng}
icmi vdda vcmi 20u
xd5 vcmi vcmi sv 0 sg13_lv_nmos w={bias_cmi_w} l={bias_cmi_l} ng={bias_cmi_ng}
xrv sv 0 0 rppd w=1u l=34u b=0

* ------------------------------------------------------------------------------
* Inputs through 50 ohm
* ------------------------------------------------------------------------------
vinp inp_src vcmi dc 0 ac 0.5
vinn inn_src vcmi dc 0 ac 0.5 180
rinp inp_src xp 50
rinn inn_src xn 50

* ------------------------------------------------------------------------------
* Common-mode loops
* ------------------------------------------------------------------------------
* Five-transistor amplifiers of kit devices hold the two common modes where the
* CMFB blocks would: o1 at 0.1 V under vcmi, as CMFB1 holds it through the gap
* between the loads' Vsg and the pcm diode's, and the outputs at vdd/2. The
* rhigh sense dividers, 2 x 520 kohm, lower the DC gain by a few dB but leave
* the crossing, and the differential response does not pass through the loops.
.subckt cmamp vdda vss inp inn out tail_gate
xa mirror inp tail vss sg13_lv_nmos w=8u l=0.5u ng=2
xb out inn tail vss sg13_lv_nmos w=8u l=0.5u ng=2
xc mirror mirror vdda vdda sg13_lv_pmos w=4u l=1u ng=1
xd out mirror vdda vdda sg13_lv_pmos w=4u l=1u ng=1
xt tail tail_gate vss vss sg13_lv_nmos w={bias_nb1_w} l={bias_nb1_l} ng={bias_nb1_ng}
.ends cmamp

xs1p o1p sense1 0 rhigh w=0.5u l=200u b=0
xs1n o1n sense1 0 rhigh w=0.5u l=200u b=0
vref1 ref1 vcmi -0.1
xcm1 vdda 0 sense1 ref1 ctl1 nb1 cmamp

xs2p outp sense2 0 rhigh w=0.5u l=200u b=0
xs2n outn sense2 0 rhigh w=0.5u l=200u b=0
vref2 ref2 0 {vdd/2}
xcm2 vdda 0 sense2 ref2 ctl2 nb1 cmamp

* ------------------------------------------------------------------------------
* Loads and device under test
* ------------------------------------------------------------------------------
cloadp outp 0 1p
cloadn outn 0 1p
* The reset in track stays open, as in hold
xota vdda 0 xp xn outp outn o1p o1n ctl1 ctl2 nb1 nb2 0 vdda sh_ota

.ac dec 40 10 10g
.control
save v(outp) v(outn) v(xp) v(xn) v(o1p) v(o1n)
run
let gain = (v(outp) - v(outn)) / (v(xp) - v(xn))
let magnitude = db(gain)
meas ac gain_db find magnitude at=10
meas ac ugf_hz when magnitude=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print ugf_mhz

* The open-loop gain is the loop gain of the OTA in unity feedback, the hardest
* case, since the hold loop has a feedback factor of 0.9.
let phase = 180 / pi * cph(gain)
meas ac phase_ugf find phase at=ugf_hz
* cph can unwrap a whole turn away near a notch, so the margin is taken as
* the principal angle at the crossing.
let pm_deg = 180 + phase_ugf
let pm_deg = pm_deg - 360 * floor((pm_deg + 180) / 360)
print pm_deg
.endc
.end
