* CBD front-end testbench

* supply, bias and driver rail
vsupply vdd 0 {vdd}
ibias ibias 0 1u
rbias ibias 0 100meg
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias
xrail vdd 0 ibias vdrv vpre driver_rail

.include $ROOT/benches/frontend_stimulus.inc

.end
