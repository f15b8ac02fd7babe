* ==============================================================================
* clocks.inc          Free-running track and hold clocks
* ==============================================================================
* ------------------------------------------------------------------------------
* Clocks, 10 MHz, 1 ns apart, 100 ps from 10 to 90 %
* ------------------------------------------------------------------------------
vck1 ck1_src 0 pulse(0 {vddd} 0.5n 0.125n 0.125n 48.75n 100n)
vck2 ck2_src 0 pulse(0 {vddd} 50.5n 0.125n 0.125n 48.75n 100n)
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100

