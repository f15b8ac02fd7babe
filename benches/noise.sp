Sutor noise: held-output noise estimate
* ==============================================================================
* noise.sp            Sampled kT/C, hold-phase noise and plate leakage
* ==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate: the sampled
* 2kT/Cs of both sides added to the differential output noise of the hold
* configuration, integrated by .noise from 1 kHz to 10 GHz, and to the shot
* noise of the leakage that the floating top plates collect during one hold.
.include hold.inc

* ------------------------------------------------------------------------------
* Run temperature
* ------------------------------------------------------------------------------
bkelvin absolute_temp 0 v = temper + 273.15
rkelvin absolute_temp 0 1k noisy=0

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(xota.t1) v(absolute_temp)
run
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
* The kit computes each capacitance at the run's corner and temperature. The
* value is read from the instances themselves, not from the capacitor's
* terminals, whose noise takes in the 55 mohm series resistor up to 1 THz.
let cs_p = @c.xflip.xcsp.c1[capacitance]
let cs_n = @c.xflip.xcsn.c1[capacitance]
let run_kelvin = v(absolute_temp)
let sampled_sq = 1.380649e-23 * run_kelvin * (1 / cs_p + 1 / cs_n)
let cs_pf = 1e12 * (cs_p + cs_n) / 2
let temp_c = run_kelvin - 273.15
print cs_pf temp_c

* ------------------------------------------------------------------------------
* Leakage into the floating top plates
* ------------------------------------------------------------------------------
* S2 and the unity-gain switches are off in hold. Each terminal current on a
* plate counts for its shot noise, whatever its sign, so the magnitudes add.
* Each plate floats from the opening of S2 at the end of ck1 until the sample
* 1 ns before the hold ends (49 ns), and S2 clears the charge every period.
let leakage_xn = abs(@n.xflip.xs2pn.nsg13_lv_nmos[ide]) + abs(@n.xflip.xs2pp.nsg13_lv_pmos[ide])
let leakage_xn = leakage_xn + abs(@n.xmux.xu1n.nsg13_lv_nmos[ise]) + abs(@n.xmux.xu1p.nsg13_lv_pmos[ise])
let leakage_xp = abs(@n.xflip.xs2nn.nsg13_lv_nmos[ide]) + abs(@n.xflip.xs2np.nsg13_lv_pmos[ide])
let leakage_xp = leakage_xp + abs(@n.xmux.xu2n.nsg13_lv_nmos[ise]) + abs(@n.xmux.xu2p.nsg13_lv_pmos[ise])
let float_time = 49n
let leakage_sq = 1.602177e-19 * float_time * (leakage_xn / cs_p ^ 2 + leakage_xp / cs_n ^ 2)
let leakage_na = 1e9 * (leakage_xn + leakage_xp) / 2
print leakage_na
set sampled_level = "$&sampled_sq"
set leakage_level = "$&leakage_sq"

* ------------------------------------------------------------------------------
* Hold-phase output noise
* ------------------------------------------------------------------------------
* .noise writes nothing under the transient's save list.
save all
noise v(outp,outn) vbreakp dec 20 1k 10g 1

* Output spectrum for the datasheet's plot. The spectra are the plot before
* the integrated totals, whose number depends on the analyses run before.
set noise_totals = $curplot
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
setplot $noise_totals

* The off switches on the plates are left out of this sum. Through the bench's
* 1 Gohm holds their white current rises as 1/f^2 down to 1 kHz, as if S2 never
* cleared the plates, and their leakage is counted over one hold above.
* Each switch's share of the output is the root sum of its own generators,
* because the kit's PSP devices report an input-referred figure as their
* device total. The two flicker generators share one name and only one can be
* read, which costs nothing here because an off switch carries no drain current.
set sep = _
let off_switch_sq = 0
foreach device n.xflip.xs2pn.nsg13_lv_nmos n.xflip.xs2pp.nsg13_lv_pmos n.xflip.xs2nn.nsg13_lv_nmos n.xflip.xs2np.nsg13_lv_pmos n.xmux.xu1n.nsg13_lv_nmos n.xmux.xu1p.nsg13_lv_pmos n.xmux.xu2n.nsg13_lv_nmos n.xmux.xu2p.nsg13_lv_pmos
  foreach generator flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let off_switch_sq = off_switch_sq + onoise_total_$device$sep$generator ^ 2
  end
end
let hold_sq = onoise_total ^ 2 - off_switch_sq

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let sampled_uvrms = 1e6 * sqrt($sampled_level)
let hold_uvrms = 1e6 * sqrt(hold_sq)
let leakage_uvrms = 1e6 * sqrt($leakage_level)
let off_switch_stationary_uvrms = 1e6 * sqrt(off_switch_sq)
let vn_uvrms = 1e6 * sqrt($sampled_level + hold_sq + $leakage_level)
print sampled_uvrms hold_uvrms leakage_uvrms off_switch_stationary_uvrms vn_uvrms
.endc
.end
