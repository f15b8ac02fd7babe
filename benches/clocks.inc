* ==============================================================================
* clocks.inc          Free-running track and hold clocks
* ==============================================================================
* ------------------------------------------------------------------------------
* Clocks, 10 MHz, 1 ns apart, 100 ps from 10 to 90 %
* ------------------------------------------------------------------------------
* The run starts inside a hold phase that lasts until 99.5 ns, so S3 and the
* refresh switches are closed at the operating point and only the OTA inputs and
* the control gates float. Every later edge falls where a free-running pair puts it.
vck1 ck1_src 0 pulse(0 {vddd} 100.5n 0.125n 0.125n 48.75n 100n)
vck2 ck2_src 0 pulse({vddd} 0 99.375n 0.125n 0.125n 51n 100n)
rck1 ck1_src ck1 100
rck2 ck2_src ck2 100

