* ota1 loop gain and phase margin, drawn ota1 among schematic neighbours

* neighbouring blocks
* They are part of this testbench, so signoff/ota1.toml judges ota1 alone. Listed as cells
* without a layout, they would hold its rows to the schematic.
.include $ROOT/spice/bias.sp
.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp
.include $ROOT/spice/ota2.sp

* the ota1 testbench as signoff/himtherm.toml runs it
.include $ROOT/benches/ota1.sp

.end
