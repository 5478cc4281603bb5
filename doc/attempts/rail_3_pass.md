# Driver rail, rejection: larger pass devices

32/1 µm pass devices instead of 16/0.3 µm did not raise the rejection, because the change of the
offset with vdd comes from the amplifiers' drains and not from the pass device's drain, so the
16/0.3 µm devices were kept (driver_rail testbench, recorded in doc/design_notes.md, Driver rail).
The best figures stay 38.5 dB (vdrv, ff_hot) and 39.8 dB (vpre, ss_cold) in CI.
