* CBD front-end testbench, front-end alone

* supply
vsupply vdd 0 {vdd}

* driver rail stand-in
* The rail's typical levels behind its measured output: about 32 pF on vdrv (1.4 mV for the
* drivers' 45 fC) and 48 pF on vpre (20 mV for a 0.94 pC precharge), each recovering with about
* 4 us, the period of its loop's 39 kHz crossover.
vdrv_level vdrv_source 0 0.967
rdrv vdrv_source vdrv 100k
cdrv vdrv 0 32p
vpre_level vpre_source 0 0.899
rpre vpre_source vpre 100k
cpre vpre 0 48p

.include $ROOT/benches/frontend_stimulus.inc

.end
