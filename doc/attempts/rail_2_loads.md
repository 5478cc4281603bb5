# Driver rail, rejection: regulator loads and core mirrors

From the third cut, 4/4 µm regulator loads gave 39.6 dB (vdrv) and 39.5 dB (vpre), and 32 µm core
mirrors gave 31.8 dB at ss_cold, so neither was kept (driver_rail testbench, recorded in
doc/design_notes.md, Driver rail, open items).
