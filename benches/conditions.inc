* ==============================================================================
* conditions.inc      Test conditions shared by the whole-circuit benches
* ==============================================================================
.include ../ip/sutor_sh.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vddd=1.2
.param tm0_level=0 tm1_level=0 reset_ns=150

* ------------------------------------------------------------------------------
* Supplies and common mode
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 10

* ------------------------------------------------------------------------------
* Test pins and reset
* ------------------------------------------------------------------------------
vtm0 tm0_src 0 {tm0_level*vddd}
vtm1 tm1_src 0 {tm1_level*vddd}
rtm0 tm0_src tm0 100
rtm1 tm1_src tm1 100
vrst rst_src 0 pwl(0 0 {reset_ns*1n} 0 {reset_ns*1n+0.125n} {vddd})
rrst rst_src rst_n 100

* ------------------------------------------------------------------------------
* Loads and tester
* ------------------------------------------------------------------------------
cloadp outp 0 1p
cloadn outn 0 1p
rpadp atp 0 1meg
cpadp atp 0 20p
rpadn atn 0 1meg
cpadn atn 0 20p
vatb atb_src 0 0.6
ratb atb_src atb 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
rinp inp_src inp 50
rinn inn_src inn 50
xdut vdda vddd 0 inp inn outp outn vcm ck1 ck2 tm0 tm1 rst_n atp atn atb sutor_sh

* ------------------------------------------------------------------------------
* Start-up state
* ------------------------------------------------------------------------------
* Every bench starts inside a hold phase with reset asserted. The OTA inputs and
* the control gates then have no DC path, so they are held at levels near their
* settled ones for the operating point and released at the start of the run.
* The common-mode loops would otherwise take about 0.6 us to charge from zero.
.ic v(xdut.ctl1)=0.57 v(xdut.ctl2)=0.53 v(xdut.xp)=0.65 v(xdut.xn)=0.65

* The ck2 gating latch is opaque while ck2 is high, so its state is set to the
* enable that reset gives it.
.nodeset v(xdut.xctrl.xgate_ck2.int_gate)={vddd} v(xdut.xctrl.xgate_ck2.net1)=0
