* himtherm model ota1 gain and noise testbench

.include header.spice
.include cells.spice

* supply and bias
vsupply vdd 0 {vdd}
ibias ibias 0 1u
rbias ibias 0 100meg
xbias vdd 0 ibias nbias1 nbias2 vcm vcm1 bias

* ota1 in the transfer: C_AZ from VG to its input, C_int1 from VG to x1, the packet pieces on VG
* The noiseless 1 Gohm path only sets the operating point, as autozero does.
vinput inp vcm1 dc 0 ac 1
xota1 vdd 0 inp inn x1 nbias1 ota1
xstore vg inn cap_cmim w=25.82u l=25.82u
xintegrate vg x1 cap_cmim w=51.64u l=51.64u
xpieces vg 0 cap_cmim w=27.08u l=27.08u
rdc x1 inn 1g noisy=0

.control
set num_threads=1

* gain at 10 Hz, where the 1 Gohm path closes the loop
ac lin 1 10 10
let gain = abs(v(x1)) / abs(v(inp) - v(inn))
set gain_text = "$&gain"

* closed-loop noise gain from ota1's input to x1, at 100 kHz
ac lin 1 100k 100k
let noise_gain = abs(v(x1))
set noise_gain_text = "$&noise_gain"

* sampled noise at x1
* Autozero stores ota1's noise at 34.5 and the transfer ends at 40.0, so the charge error holds
* the difference of two samples 550 ns apart: the spectrum is weighted by 4·sin²(π·f·550 ns).
noise v(x1) vinput dec 20 10k 1g
setplot previous
let weight = 4 * sin(pi * frequency * 550e-9)^2
let area = integ(onoise_spectrum^2 * weight)
let x1_noise_uv = 1e6 * sqrt(area[length(area) - 1])
echo "ota1 gain=$gain_text noise_gain=$noise_gain_text x1_noise_uv=$&x1_noise_uv"
.endc

.end
