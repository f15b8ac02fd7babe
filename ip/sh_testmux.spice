* ==============================================================================
* sh_testmux.spice     Test multiplexer for offset and bias reads
* ==============================================================================

.subckt sh_testmux outp outn xp xn atp atn ibt atb vcm vcmi cmref tmu tmub tmo tmob tmb tmbb vdda vss

* ------------------------------------------------------------------------------
* Unity-gain closure
* ------------------------------------------------------------------------------
* Off in normal operation, these gates load the top plates, so they are kept
* small. About 900 ohm at vcmi (1.7 kohm at ss_cold) against some 150 fF on the
* OTA input keeps their pole above 600 MHz.
xu1n outp tmu  xn vss  sg13_lv_nmos w=2u l=0.3u  ng=1  $ 0.3 um for a lower threshold at ss_cold
xu1p outp tmub xn vdda sg13_lv_pmos w=8u l=0.13u ng=2  $ carries the loop near vcmi
xu2n outn tmu  xp vss  sg13_lv_nmos w=2u l=0.3u  ng=1  $ as xu1n
xu2p outn tmub xp vdda sg13_lv_pmos w=8u l=0.13u ng=2  $ as xu1p

* ------------------------------------------------------------------------------
* Pad routes
* ------------------------------------------------------------------------------
* The routes are crossed (outn to atp, outp to atn), so V(atp) - V(atn) reads +Vos
* of the unity-gain loop. The series rppd keeps the pad's 20 pF out of that loop.
xo1n outn  tmo  route_p vss  sg13_lv_nmos w=8u  l=0.3u  ng=2  $ as xu1n, four times as wide
xo1p outn  tmob route_p vdda sg13_lv_pmos w=32u l=0.13u ng=8  $ wide, so the pad current's drop mismatch stays near 3 uV sigma
xr1  route_p atp vss rppd w=4u l=22.88u b=0                    $ 1.50 kohm at res_typ, 4 um wide for matching
xo2n outp  tmo  route_n vss  sg13_lv_nmos w=8u  l=0.3u  ng=2  $ as xo1n
xo2p outp  tmob route_n vdda sg13_lv_pmos w=32u l=0.13u ng=8  $ as xo1p
xr2  route_n atn vss rppd w=4u l=22.88u b=0                    $ matched to xr1

* ------------------------------------------------------------------------------
* Bias route
* ------------------------------------------------------------------------------
xb1n ibt tmb  atb vss  sg13_lv_nmos w=2u l=0.3u  ng=1  $ 10 uA through 7 kohm at ss_cold leaves the mirror in saturation
xb1p ibt tmbb atb vdda sg13_lv_pmos w=8u l=0.13u ng=2  $ as xu1p
xbd  ibt tmbb vss vss  sg13_lv_nmos w=1u l=0.3u  ng=1  $ sinks ibt while tmb is off, so the mirror never floats

* ------------------------------------------------------------------------------
* CMFB2 reference
* ------------------------------------------------------------------------------
* cmref only feeds switched capacitors, so a few kohm settles them in well under
* a phase, even at mid-rail at ss_cold.
xc1n vcm  tmub cmref vss  sg13_lv_nmos w=2u l=0.3u  ng=1  $ vcm while tmu is off
xc1p vcm  tmu  cmref vdda sg13_lv_pmos w=8u l=0.13u ng=2  $ as xu1p
xc2n vcmi tmu  cmref vss  sg13_lv_nmos w=2u l=0.3u  ng=1  $ vcmi in unity gain
xc2p vcmi tmub cmref vdda sg13_lv_pmos w=8u l=0.13u ng=2  $ as xu1p

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwatp atp vss cparasitic c=20f  $ estimated wire load, route to the pad
xwatn atn vss cparasitic c=20f  $ estimated wire load, route to the pad
xwatb atb vss cparasitic c=20f  $ estimated wire load, route to the pad

.ends sh_testmux
