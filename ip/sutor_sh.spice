* ==============================================================================
* sutor_sh.spice      Sample-and-hold top level
* ==============================================================================
.include sh_ctrl.spice
.include sh_bias.spice
.include sh_ota.spice
.include sh_cmfb.spice
.include sh_flip.spice
.include sh_testmux.spice

.subckt sutor_sh vdda vddd vss inp inn outp outn vcm ck1 ck2 tm0 tm1 rst_n atp atn atb

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
xctrl vddd vss ck1 ck2 tm0 tm1 rst_n ph1 ph1b ph1e ph1eb ph2 ph2b cp1 cp1b cp2 cp2b
+     tmu tmub tmo tmob tmb tmbb sh_ctrl

* ------------------------------------------------------------------------------
* Bias and amplifier
* ------------------------------------------------------------------------------
xbias vdda vss nb1 nb2 pcm ncm vcmi ibt sh_bias
xota  vdda vss xp xn outp outn o1p o1n ctl1 ctl2 nb1 nb2 ph1 ph1b sh_ota

* ------------------------------------------------------------------------------
* Common-mode loops
* ------------------------------------------------------------------------------
* Each loop shares its refreshed capacitors with the sensing ones during track and
* refreshes them during hold, so no charge is shared while the output settles.
xcmfb1 vdda vss o1p o1n vcmi pcm ctl1 cp1 cp1b cp2 cp2b sh_cmfb
xcmfb2 vdda vss outp outn cmref ncm ctl2 cp1 cp1b cp2 cp2b sh_cmfb

* ------------------------------------------------------------------------------
* Switches and test routes
* ------------------------------------------------------------------------------
xflip inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda vss sh_flip
xmux  outp outn xp xn atp atn ibt atb vcm vcmi cmref tmu tmub tmo tmob tmb tmbb vdda vss
+     sh_testmux
.ends sutor_sh
