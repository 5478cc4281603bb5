# Driver rail, rejection: longer core mirrors

Third cut of the rail: 16 µm core mirrors and 8/4 µm amplifier loads, so that the mirror ratio and
the amplifier's drains no longer move with vdd. vdrv rejection rose from 37.3 dB to 40.6 dB at
ss_cold and was 38.7 dB at ff_hot; vpre rejection 39.7 dB at ss_cold
(`signoff sim signoff/himtherm.toml driver_rail --corner C --samples 0`, recorded in
doc/design_notes.md, Driver rail).
