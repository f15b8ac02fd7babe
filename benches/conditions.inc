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
* Every bench starts inside a hold phase with reset asserted, where the top
* plates and the control gates have no DC path. For the operating point they are
* joined to the levels that the circuit sets itself (vcmi for the top plates, the
* steady state of each switched-capacitor loop for the control gates), and the
* switches open at 0.2 ns. Fixed levels held by .ic railed the outputs, which
* were still 30 mV short of their final common mode after 1.5 us at ss_cold.
.model start_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
vstart start 0 pwl(0 1 0.2n 1 0.3n 0)
bstart1 start1 0 v = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(xdut.vcmi) + v(xdut.pcm)
bstart2 start2 0 v = (v(outp) + v(outn)) / 2 - v(xdut.cmref) + v(xdut.ncm)
sstart1 start1 xdut.ctl1 start 0 start_switch
sstart2 start2 xdut.ctl2 start 0 start_switch
sstartp xdut.vcmi xdut.xp start 0 start_switch
sstartn xdut.vcmi xdut.xn start 0 start_switch

* The ck2 gating latch is opaque while ck2 is high, so its state is set to the
* enable that reset gives it.
.nodeset v(xdut.xctrl.xgate_ck2.int_gate)={vddd} v(xdut.xctrl.xgate_ck2.net1)=0
