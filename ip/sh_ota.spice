* ==============================================================================
* sh_ota.spice        Three-stage nested-Miller OTA
* ==============================================================================
.include ../design/ota_sizes.spice

.subckt sh_ota vdda vss xp xn outp outn o1p o1n ctl1 ctl2 nb1 nb2 ph1 ph1b

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
xm1p o1n xp t1 vss sg13_lv_nmos w={ota_w1} l={ota_l1} ng={ota_ng1}  $ gm1 for the hold loop's crossing, 0.5 um for a small Cin
xm1n o1p xn t1 vss sg13_lv_nmos w={ota_w1} l={ota_l1} ng={ota_ng1}  $ matched to xm1p
xm5  t1  nb1 vss vss sg13_lv_nmos w={ota_w5} l={ota_l5} ng={ota_ng5}  $ eight times nb1 for the cold-corner slew, wide for its low Vds under vcmi
xm3p o1n ctl1 vdda vdda sg13_lv_pmos w={ota_w3} l={ota_l3} ng={ota_ng3}  $ I5/2, Vsd kept above Vdsat at ss_hot
xm3n o1p ctl1 vdda vdda sg13_lv_pmos w={ota_w3} l={ota_l3} ng={ota_ng3}  $ matched to xm3p

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------
xm6p o2p o1n t2 vss sg13_lv_nmos w={ota_w6} l={ota_l6} ng={ota_ng6}  $ wide for gm2 and low noise; o1 sits below vcmi, so it keeps Vds at ss_hot
xm6n o2n o1p t2 vss sg13_lv_nmos w={ota_w6} l={ota_l6} ng={ota_ng6}  $ matched to xm6p
xm9  t2  nb2 vss vss sg13_lv_nmos w={ota_w9} l={ota_l9} ng={ota_ng9}  $ six times nb2, I9 for gm2
xm7a o2p o2p vdda vdda sg13_lv_pmos w={ota_w7} l={ota_l7} ng={ota_ng7}  $ common-mode-sensing load, I9/4
xm7b o2p o2n vdda vdda sg13_lv_pmos w={ota_w7} l={ota_l7} ng={ota_ng7}  $ cancels xm7a differentially
xm7c o2n o2n vdda vdda sg13_lv_pmos w={ota_w7} l={ota_l7} ng={ota_ng7}  $ common-mode-sensing load, I9/4
xm7d o2n o2p vdda vdda sg13_lv_pmos w={ota_w7} l={ota_l7} ng={ota_ng7}  $ cancels xm7c differentially

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------
xm8p  outn o2p vdda vdda sg13_lv_pmos w={ota_w8} l={ota_l8} ng={ota_ng8}  $ 30 times xm7: gm3 against the stage-2 noise peak
xm8n  outp o2n vdda vdda sg13_lv_pmos w={ota_w8} l={ota_l8} ng={ota_ng8}  $ matched to xm8p
xm10p outp ctl2 vss vss sg13_lv_nmos w={ota_w10} l={ota_l10} ng={ota_ng10}  $ sinks I8, Vdsat under 0.29 V
xm10n outn ctl2 vss vss sg13_lv_nmos w={ota_w10} l={ota_l10} ng={ota_ng10}  $ matched to xm10p

* ------------------------------------------------------------------------------
* Reset in track
* ------------------------------------------------------------------------------
* ph1 stops in test modes 01 and 11, so the unity-gain loop is never shorted.
* Every stage is shorted, because a stage left open integrates its offset and
* Miller-multiplies the reset capacitance of the stage before it.
xr1n o1n  ph1  o1p  vss  sg13_lv_nmos w=32u l=0.5u ng=8  $ o1 rests near 0.54 V at ss_cold, where a PMOS alone conducts poorly
xr1p o1n  ph1b o1p  vdda sg13_lv_pmos w=16u l=0.5u ng=4  $ with xr1n, for the higher o1 of the fast corners
xr2  o2p  ph1  o2n  vss  sg13_lv_nmos w=32u l=0.5u ng=8  $ o2 rests near 0.5 V
xr3n outp ph1  outn vss  sg13_lv_nmos w=16u l=0.5u ng=4  $ outputs at vdd/2
xr3p outp ph1b outn vdda sg13_lv_pmos w=32u l=0.5u ng=8  $ with xr3n

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
xcm1p o1n outp cap_cmim w={ota_cm1_w} l={ota_cm1_l}  $ Cm1 spans two inversions, so it crosses halves
xcm1n o1p outn cap_cmim w={ota_cm1_w} l={ota_cm1_l}  $ matched to xcm1p
xcm2p o2p outn cap_cmim w={ota_cm2_w} l={ota_cm2_l}  $ Cm2 across xm8p, sized with xm8 for the stage-2 noise
xcm2n o2n outp cap_cmim w={ota_cm2_w} l={ota_cm2_l}  $ Cm2 across xm8n
.ends sh_ota
