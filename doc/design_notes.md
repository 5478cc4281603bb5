# Design notes

These are the design failures met while building himtherm, each with its cause and its fix, and
the figures that the notes rely on. Every figure names the run that made it. "Schematic" means
the hand-written netlists with estimated wire loads; nothing here is extracted yet.

## Front-end

| Failure | Cause | Fix |
|---|---|---|
| ΔVBE 2.9% high at 25 °C | The resistance of the discharge switch and the vss-side plate switch delayed the start of the short window | Plate switch to vss widened to 16 µm and the discharge path to 4 µm |
| V_S wrong by up to 2 mV | ngspice lets the step grow during the logarithmic discharge | The testbenches carry a time-step guide, breakpoints 20% apart in the time since each window opened (about 10 µV) |
| First cycle 4% off at 105 °C | The floating extension plate of the short cell went below vss from an artificial start | The frontend testbench runs a conditioning cycle first. In the converter the controller parks the tops, emitters and extension plates on vss in reset (see Controller) |
| Top leakage of nA at ff_hot | lv NMOS switches on the tops, and PMOS devices leaking with the gate at vdd | hv NMOS devices on the tops, 1 µm PMOS devices, and no PMOS in the ground switch |
| ΔVBE moved ±0.5% between ss and ff at 105 °C, 0.2 to 0.3% over supply | A stacked discharge switch with a lifted middle node let the diode recharge the emitter against the switch's leakage | An emitter-lift PMOS pulls the emitter to vdd when the window closes |
| V_L moved 0.5 mV when auto-zero released VG at 34.5 | Charge injection of the VG switch into the long top through the pieces on VG | The frontend testbench reads the held tops at 34.45 |
| Operating point failed with the emitters lifted | The npn13G2 carried no current and its self-heating node gave NaN | Self-heating is off on the diode (it carries under 1 µW, a few mK), and the converter parks its tops on vss in reset |
| ΔVBE shifted 0.4% between two driver strengths with an 8 µm discharge switch | The switch's channel charge kicks the emitter at 34.0 | 4 µm switch (0.1%) |
| ΔVBE error at tt off centre, -1.10% at -40 °C and +1.26% at 105 °C | Turning the diode's self-heating off moved both ends | Extension lengthened from 12.4 to 12.7 µm (e = 1.913): -1.17% and +1.20% (frontend testbench, tt, at temp = -40 and 105) |
| ΔVBE packet 2.4% low at tt, 25 °C, and μ error of 0.0108 at ss_cold against 0.01 | The T-switch's grounded middle node and the channels of its gates take about 2.2 fC from the joined tops when the join closes (V_m 1.03 mV below the charge-weighted mean of V_S and V_L in a converter run at tt). The loss scales with V_m, not with ΔVBE, so it is largest when cold | Open. A short-cell side that stays closed would put an lv PMOS with Vgs = 0 on the long top while the middle sits at vdd, which leaks nA at 105 °C, so that fix was rejected. Charge-cancelling half-size dummies on the tops and smaller join devices are the next attempts |

Leakage into each top stays within the 100 pA budget. The frontend testbench measured 11.9 and
-16.8 pA at ff_hot, 105 °C (current into top A and top B), and -4.6 and -31.9 pA at ff, 1.08 V and
105 °C (`--corner ff_hot --at vdd=1.08`, before the extension was lengthened to 12.7 µm and before
self-heating was turned off).

The emitter lift holds the base-emitter junction reversed by up to vdd while a window is closed
(1.32 V when a VBE packet grounds the top). That is inside the model's own limit (vbe_max = 1.6 V),
but the junction's reliability has not been checked.

## OTAs, bias and integrators

| Failure | Cause | Fix |
|---|---|---|
| Mid-rail transmission gates barely conduct at ss_cold (about 180 kΩ·µm at 0.55 V) | Low overdrive at 1.08 V and -40 °C | PMOS-input OTAs, vcm of 0.25 to 0.44 V, and NMOS-only switches of L 0.2 to 0.3 µm in both integrators |
| Held nodes charged at ff_hot | Off PMOS switches push about 20 pA/µm into the nodes they hold | No PMOS device in the integrator switches |
| ota1 drew 13 µA | The bias mirror gave 1.6 times its drawn ratio because the drain voltages differ | Finger counts cut to reach 7.9 µA |
| AC bench: x1 at 0.13 V at ff_hot | Leakage set the operating point of the open integration loop | 20 MΩ DC paths in the bench, which do not touch the loop at MHz |
| Phase jumps of 360° | ngspice's cph unwrapping | ph() is used instead |
| Auto-zero phase margin 61° at ff_hot | Miller zero too close to the second pole | Rz raised to 25 kΩ (70.5°) |
| ota2 phase margin 50° at ff_hot with C_int2 shorted | Reset loop too fast for its second pole | Cc 0.5 pF, a larger output stage and Rz 89 kΩ (73°) |
| x1 settling error 5e-3 | vcm recovers slowly after the switched capacitors kick it (about 100 kΩ with 20 pF) | 40 pF vcm reservoir, and settling measured on the charge held on C_int1 |
| vg at +0.39 mV and +0.13 mV a cycle of drift at tt | Half-size auto-zero dummy too small, because x1 takes less than half of the charge | 1.2 µm dummy |

Open: at ff_hot, integrator 1 gains about +0.68 fC of offset charge a cycle (1.6% of a ΔVBE
packet). The integrate switch's dummy, which is on during hold, pushes 257 pA into the held plate
and is one part of it; the rest is not found yet. vcm is about 100 kΩ, so a kick still drifts
about 0.1 mV through the transfer window.

## Comparator, adder and controller

| Failure | Cause | Fix |
|---|---|---|
| d_cosim read code 480 where 2016 was expected | The Verilator shim masks each bit with a 32-bit int, so bits 32 and up of a wider port are misread | The wrapper splits its output into a 13-bit and a 32-bit port, in the order that keeps the node list |
| An NMOS-only StrongARM took 44 ns for 24 mV at 0.4 V, ss_cold, and never decided at 5 mV | Too little overdrive at low common mode | A PMOS preamplifier drives a second NMOS pair |
| Systematic offset of +8 mV (ff_hot, 0.55 V) | Kickback moved the adder's sum (0.2 pF) but not the decoupled vcm | The reference is held on a copy of Cb1 during the decision, and the tail starts on a delayed strobe |
| Cb1's weight 6% high | Comparator input and wiring sit on Cb1 | Cb2 is 6 fF larger |
| The converter's operating point failed | With every controller output low in reset, capacitor plates, the adder's sum and the front-end tops floated, and d_cosim presents all-zero outputs to the operating point | In reset the controller parks the analog: auto-zero, both integrator resets, both Cs2 plates on vcm, and the tops, emitters and extension plates on vss. The wrapper sends those outputs inverted and the netlist inverts them back, so the operating point sees the parked state |
| A glitch on release at the end of reset | Two rising-edge flops switched together into one OR | release's rising-edge flop resets high, so it no longer needs the reset term |
| The first ΔVBE of a conversion 8 mV off | With the tops parked at vdd, the short cell's extension plate went below vss | The park holds the tops on vss instead |

## Converter testbenches

| Failure | Cause | Fix |
|---|---|---|
| "Ambiguous output redirect" in the control scripts | `>` and `<` in an ngspice command line are redirections | The scripts use gt, lt and ne |
| 43 s of CPU for each cycle at tt | trtol lowered to 1 by ngspice for XSPICE devices, and reltol = 1e-4, about 14,000 time points for two cycles | xtrtol = 7 and reltol = 1e-3 in the converter decks, with the time-step guide. Over two cycles at tt the held tops and x1 stayed within 0.1 mV of the run at the tight tolerances |

## Testbench times

CPU time of one run at tt, one core, from `signoff sim signoff/himtherm.toml BENCH --corner tt
--samples 0`.

| Testbench | CPU time at tt | Other runs |
|---|---|---|
| frontend | 12 to 13 s for one temperature, 20 s for -40 and 105 °C | 489 s for the 20-sample mismatch run at -40 and 105 °C |
| ota1 | 42 s | 208 s for 3 mismatch samples |
| ota2 | 1.9 s | 4.7 s for 3 mismatch samples |
| conversion | 13 min 44 s | 13 min 34 s at ss_cold, 14 min 35 s at ff_hot |
| agreement | 71 s | 76 s at ss_cold |

## Checks at ss_cold

Each block's shortest check was run once at ss_cold (ss, 1.08 V, -40 °C) for headroom. ota1's
operating point has the tail at Vsd 0.22 V against a saturation voltage of 0.09 V, and the input
pair at Vsd 0.55 V with vcm at 0.442 V. The front-end's tops reach 1.080 V within 20 ns of
precharge and the T-switch passes V_S = 0.736 V. The comparator's slowest decision, fed by the
adder, took 2.26 ns. The whole converter ran the agreement testbench's six cycles at ss_cold with
steps of -7.8 mV (ΔVBE packet) and +11.1 mV (VBE packet) on x1, and the 64-cycle conversion ran
there too, with the μ error of 0.0108 noted above.

