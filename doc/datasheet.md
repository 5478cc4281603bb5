# himtherm datasheet

himtherm is a capacitively biased diode (CBD) temperature-to-digital converter in IHP SG13G2. It
monitors the laser-driver die of an optical-link chip and reads within ±2.5 °C after a one-point
trim at 25 °C, from 1.08 to 1.32 V and -40 to 105 °C. Two CBD cells produce VBE and ΔVBE without a
current source. A second-order feed-forward switched-capacitor incremental delta-sigma modulator
balances VBE against a capacitor-scaled ΔVBE, and a SystemVerilog controller sequences the switches
and decimates the bitstream with a CoI² filter. A conversion takes 2,500 cycles of 4 µs (10 ms).

The figures in this datasheet come from schematic simulations with estimated wire loads unless a
row says otherwise. No block is drawn or extracted yet, and the real-number model is not built yet.
The runs that made each figure are named in the results table of README.md.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V analog and switch-driver supply |
| vss | supply | ground |
| clk | input | 10 MHz clock, full swing on vdd |
| rst_n | input | asynchronous reset, active low; the analog is parked while it is low |
| ibias | input | bias current sink, 1 µA drawn from vdd through the bias block |
| code[21:0] | output | result of the last conversion, held until the next result |
| done | output | high for the first cycle (40 clocks) after each new code |

## Operation

Conversions repeat from the release of rst_n until the next reset. Each conversion starts with
both integrators reset and with its first bit forced to 0, and ends after N_conv = 2,500 cycles,
when the second accumulator of the decimator is copied into code and done is asserted for 4 µs.
code is valid from the first rising edge of done until the next one, so it can be read at any
time after the first done. The bitstream average is μ = code / (N_conv·(N_conv + 1)/2), and
temperature follows from T = A·μ' - B with μ' = αX / (1 + (α + α_trim)·X), X = μ / (α·(1 - μ)), as
in the thesis "A Compact Sub-1V Capacitively Biased Temperature Sensor in 65nm CMOS"
(section 1.3). The trim word α_trim acts on the reference term alone. A, B and the trim belong to
the model and are not fixed yet.

While rst_n is low the controller parks the analog: ota1 in auto-zero with VG on ground, both
integrator resets on, both plates of Cs2 on vcm, and the tops, emitters and extension plates of
both CBD cells on vss. Every node then has one DC level, and the first conversion after reset
starts from the same state as any other.

## Cycle timing

One cycle is 40 clock periods. Times are in clock periods from the rising edge that opens the
cycle, and x.5 is a falling edge. L is the cell in the long role and S the cell in the short role.
One role pointer is kept for each packet type and toggled after each cycle of that type, so
ΔVBE packets alternate their cell ordering and VBE packets alternate their long cell whatever the
bit pattern. Both pointers restart at A long with every conversion.

| Signal | Window | Function |
|---|---|---|
| strobe | 0.5 to 1.0 | comparator decides bs (not in the first cycle after reset) |
| add | 0.0 to 1.0 | adder joins Cb1 and Cb2 onto the comparator input |
| autozero | 0.5 to 34.5 | VG on ground, ota1 in unity feedback |
| integrate | 35.0 to 40.0 | ota1 drives the output plate of C_int1 |
| reset1 | 1.0 to 34.0, first cycle | output plate of C_int1 to vcm |
| sample | 35.0 to 39.5 | x1 onto Cs2 and Cb1 |
| release | 0.0 to 34.5 | input plate of Cs2 to vcm |
| transfer2 | 1.0 to 11.0 | integrator 2 integrates |
| sample2 | 11.5 to 39.5 | output plate of Cs2 to vcm, x2 onto Cb2 |
| reset2 | 0.5 to 10.5, first cycle | C_int2 shorted |
| precharge | 1.0 to 1.5 | both tops to vdd |
| discharge_a, discharge_b | L 2.0 to 34.0, S 33.0 to 34.0 | diode discharge windows, ending on the same edge |
| extend_a, extend_b | from 1.0, while L | extension plate of the long cell to vss |
| join | 35.0 to 40.5, bs = 0 | T-switch joins the two tops |
| ground_a, ground_b | 35.0 to 40.5, bs = 1, L | long top to vss |
| vg_unit_a, vg_unit_b | 34.0 to 40.5, L | unit piece of the long cell on VG |
| vg_rest_a, vg_rest_b | 34.0 to 40.5, L, bs = 0 | other 14 pieces of the long cell on VG |

## Charge balance

| bs | Packet into VG | Effect on x1 |
|---|---|---|
| 0 | C_p·ΔVBE, with the tops joined, the short cell's pieces on vss and the long cell's 15 pieces on VG | falls about 10 mV at 25 °C |
| 1 | -C_u·V_L, with the long top grounded and its unit piece on VG | rises about 9 mV at 25 °C |

C_p = 225·C_u / (30 + e), where e = C_ext/C_u = 1.913 is set by the extension piece, so
α = C_p/C_u = 7.05 and μ = αΔVBE / (V_L + αΔVBE). The extension makes the current ratio of the
two discharges about 30 instead of 32, which cancels most of the npn13G2's emission coefficient
(nf = 1.018, rising 1.5e-4 /K) and centres the ΔVBE error between -40 and 105 °C.

## Blocks

| Block | Contents | Current at tt (schematic, operating points of the OTA testbenches) |
|---|---|---|
| frontend | two CBD cells of 15 + extension cap_cmim pieces (66.7 fF, 127.6 fF), diode-connected npn13G2, stacked PMOS precharge, NMOS discharge switch with emitter lift and half-size dummies, TG T-switch with a grounded middle, hv NMOS ground and extension switches | dynamic |
| ota1 | two-stage Miller OTA, PMOS input pair, Cc 1 pF, Rz 25 kΩ | 7.9 µA |
| ota2 | same topology, Cc 0.5 pF, Rz 89 kΩ | 0.97 µA |
| bias | PMOS diode for the 1 µA ibias branch, mirrors for both OTAs, PMOS follower for vcm with a 40 pF reservoir | 1.51 µA |
| integrator1 | C_AZ 1 pF, C_int1 4 pF, NMOS switches with charge-cancelling dummies | - |
| integrator2 | Cs2 0.2 pF, C_int2 0.4 pF, NMOS switches | - |
| adder | Cb1 and Cb2 of about 0.1 pF, TG switches; Cb1's top is the comparator input | dynamic |
| comparator | StrongARM latch with a PMOS preamplifier pair and a NAND set-reset latch | dynamic |
| drivers | sg13g2 buf_1 and inv_1 cells on vdd, clock and reset receivers | dynamic |
| controller | SystemVerilog, run in ngspice through d_cosim (Verilator) | outside vdd |

vcm lies between about 0.25 V (ff_hot) and 0.44 V (ss_cold), which is why every switch in the
integrators is an NMOS and the OTAs have PMOS input pairs.

## Changes from the 65 nm design

himtherm is carried from the 65 nm CBD sensor of the thesis named above. Each change and its
reason:

| 65 nm design | himtherm | Reason |
|---|---|---|
| 5 × 5 µm² substrate PNP | diode-connected npn13G2 | SG13G2 offers its SiGe HBT with a VBIC model and mismatch data |
| sampling capacitor charged to a regulated charge-pump level near 1 V | precharged to vdd through a stacked PMOS | at 1.08 V and above the tops have headroom over VBE at -40 °C without a pump |
| boosted clocks for the precharge and discharge switches | kit standard cells on vdd drive every gate | VG sits at ground potential, so every VG switch is an NMOS with full gate drive; the tops use TGs and the discharge switch sits on ground |
| I/O devices for low leakage | thick-oxide (hv) NMOS only where a switch touches a held top | lv NMOS leak about 2 nA/µm at 105 °C, which moves V_L by mV |
| current ratio 32 with discharge intervals of 500 ns and 16 µs | intervals of 0.1 µs and 3.2 µs with an extension piece (ratio about 30) | the npn13G2's nf would make ΔVBE 3% high at 105 °C |
| one set of cells | two cells, A and B, with a role pointer per packet type | cancels the 10% npn area mismatch without locking to the bitstream |
| short top to VG for the ΔVBE packet | the two tops joined by a T-switch | matched top parasitics no longer add C_p·V_S to the packet |

## Known limits of this schematic

The T-switch's middle node and the channels of its transmission gates take charge from the joined
tops, which lowers the ΔVBE packet by about 2.4% at tt and 25 °C (schematic, a converter run at
tt) and is not a pure gain error. The conversion testbench sees it as part of its μ error, 0.0090
at tt and 0.0102 at ss_cold against 0.01 (schematic, conversion testbench). Leakage at ff_hot puts
about +0.68 fC of offset charge into integrator 1 each cycle (schematic, a three-cycle integrator
run without packets). Both are design notes to close with the corners.
