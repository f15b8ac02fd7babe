Sutor noise: held-output noise estimate
* ==============================================================================
* noise.sp            Sampled kT/C plus hold-phase output noise
* ==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate: the sampled
* 2kT/Cs of both sides added to the differential output noise of the hold
* configuration, integrated by .noise from 1 kHz to 10 GHz.
.include hold.inc

* ------------------------------------------------------------------------------
* Sampling capacitor alone
* ------------------------------------------------------------------------------
* The kT/C of one Cs at this run's temperature and capacitor corner comes from
* the integrated noise of a 1 kohm resistor across a cap_cmim of the same size
* as in sh_flip (25.765 um square).
vsampling sampling_src 0 dc 0 ac 0
rsampling sampling_src sampling 1k
xsampling sampling 0 cap_cmim w=25.765u l=25.765u

.tran 0.1n 600n 0 1n
.control
save v(xp_amp) v(xn_amp) v(outp) v(outn) v(o1p) v(o1n)
save v(ctl1_amp) v(ctl2_amp) v(xota.t1) v(sampling)
run
.include hold_settle.inc

* ------------------------------------------------------------------------------
* Hold-phase output noise
* ------------------------------------------------------------------------------
* The transient's save list would leave .noise with nothing to write.
save all
noise v(outp,outn) vbreakp dec 20 1k 10g
print onoise_total
set hold_noise = "$&onoise_total"

* ------------------------------------------------------------------------------
* kT/C of one sampling capacitor
* ------------------------------------------------------------------------------
noise v(sampling) vsampling dec 20 1 1t
print onoise_total
let ktc_volts = onoise_total
let vn_uvrms = 1e6 * sqrt($hold_noise ^ 2 + 2 * ktc_volts ^ 2)
let hold_uvrms = 1e6 * $hold_noise
let sampled_uvrms = 1e6 * sqrt(2) * ktc_volts
print hold_uvrms sampled_uvrms vn_uvrms
.endc
.end
