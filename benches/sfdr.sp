Sutor sfdr: held samples of a 781.25 kHz sine
* ==============================================================================
* sfdr.sp             Spurious-free dynamic range of the held output
* ==============================================================================
.include conditions.inc
.include clocks.inc

* ------------------------------------------------------------------------------
* Input, 0.9 Vpp differential at bin 5 of 64
* ------------------------------------------------------------------------------
vinp inp_src 0 sin({vdd/2} 0.225 781.25k)
vinn inn_src 0 sin({vdd/2} -0.225 781.25k)

* ------------------------------------------------------------------------------
* Run, 8 discarded and 64 kept periods
* ------------------------------------------------------------------------------
* benches/sfdr.py reads the wave and takes each sample 1 ns before its hold ends.
.tran 0.1n 7200n 0 1n
.control
save v(outp) v(outn)
run
set wr_singlescale
set wr_vecnames
wrdata sfdr_wave.txt v(outp)-v(outn)
.endc
.end
