* ==============================================================================
* sh_flip.spice        Flip-around switches and sampling capacitors
* ==============================================================================

.subckt sh_flip inp inn xp xn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b vdda vss

* The NMOS of S1 and S3 is 0.3 um long and the PMOS 0.15 um. The kit's reverse
* short-channel effect lowers the threshold at longer L, which gives the lowest
* mid-rail Ron at ss_cold for the gate area that meets Ron at tt.

* ------------------------------------------------------------------------------
* Positive side (inp sampled between bottom_p and xn)
* ------------------------------------------------------------------------------
xs1pn inp      ph1   bottom_p vss  sg13_lv_nmos w=28u l=0.3u  ng=4  $ S1, 124 ohm worst at tt with xs1pp, budget 150
xs1pp inp      ph1b  bottom_p vdda sg13_lv_pmos w=48u l=0.15u ng=8  $ S1, sized with xs1pn so the upper half also meets 150 ohm
xcsp  xn       bottom_p cap_cmim w=25.765u l=25.765u               $ Cs, 1.00 pF at cap_typ, Metal5 plate on the switch side
xs2pn xn       ph1e  vcmi     vss  sg13_lv_nmos w=4u  l=0.3u  ng=2  $ S2, small, helps the PMOS at the low end of vcmi
xs2pp xn       ph1eb vcmi     vdda sg13_lv_pmos w=16u l=0.13u ng=4  $ S2, 525 ohm worst over 0.65 to 0.8 V at tt, small load on xn
xs3pn bottom_p ph2   outp     vss  sg13_lv_nmos w=15u l=0.3u  ng=2  $ S3, 219 ohm worst at tt with xs3pp, budget 450
xs3pp bottom_p ph2b  outp     vdda sg13_lv_pmos w=28u l=0.15u ng=4  $ S3, wide enough for 408 ohm at ss_hot, inside the noise budget

* ------------------------------------------------------------------------------
* Negative side (inn sampled between bottom_n and xp)
* ------------------------------------------------------------------------------
xs1nn inn      ph1   bottom_n vss  sg13_lv_nmos w=28u l=0.3u  ng=4  $ S1, as xs1pn
xs1np inn      ph1b  bottom_n vdda sg13_lv_pmos w=48u l=0.15u ng=8  $ S1, as xs1pp
xcsn  xp       bottom_n cap_cmim w=25.765u l=25.765u               $ Cs, matched to xcsp
xs2nn xp       ph1e  vcmi     vss  sg13_lv_nmos w=4u  l=0.3u  ng=2  $ S2, as xs2pn
xs2np xp       ph1eb vcmi     vdda sg13_lv_pmos w=16u l=0.13u ng=4  $ S2, as xs2pp
xs3nn bottom_n ph2   outn     vss  sg13_lv_nmos w=15u l=0.3u  ng=2  $ S3, as xs3pn
xs3np bottom_n ph2b  outn     vdda sg13_lv_pmos w=28u l=0.15u ng=4  $ S3, as xs3pp

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwxp  xp       vss cparasitic c=10f  $ estimated wire load, top plate to the OTA input
xwxn  xn       vss cparasitic c=10f  $ estimated wire load, top plate to the OTA input
xwbp  bottom_p vss cparasitic c=10f  $ estimated wire load, Metal5 plate and switch wiring
xwbn  bottom_n vss cparasitic c=10f  $ estimated wire load, Metal5 plate and switch wiring

.ends sh_flip
