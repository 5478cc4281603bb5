* integrator 1 offset testbench, integrator 1 alone

* supply
vsupply vdd 0 {vdd}

* driver rail stand-in, as in the front-end's own testbench
vdrv_level vdrv_source 0 0.967
rdrv vdrv_source vdrv 100k
cdrv vdrv 0 32p

* bias stand-in
* The bias block's two followers at its typical 0.28 V: about 170 kohm behind 40 pF on vcm and
* 2 pF on vcm1.
vcm_level vcm_source 0 0.28
rvcm vcm_source vcm 170k
cvcm vcm 0 40p
rvcm1 vcm_source vcm1 170k
cvcm1 vcm1 0 2p

* ota1 stand-in
* 58 dB with one pole that puts the crossover near 7 MHz, and an output behind 8 kohm, about
* 1/gm of ota1's output stage. 1 pF on x1 stands for the Miller capacitor and the next stage,
* which is what the switch edges see on x1.
eamp gain_out vcm1 vcm1 inn 800
rpole gain_out pole 1k
cpole pole vcm1 18.2n
eout drive 0 pole 0 1
rout drive x1 8k
cx1 x1 0 1p
cinn inn 0 50f

* front-end stand-in
* With every plate switch off, VG sees only the off switches' drains and the front-end's wiring.
cvg vg 0 30f

xintegrator1 vdd 0 vg x1 inn vcm autozero autozero_n integrate integrate_n reset1 reset1_n
+ integrator1

* controller timing, in ns, cycle k starting at 4000k
* The park ends at 20 ns, when reset1 opens, and every cycle after it has no packet.
vautozero autozero_source 0 pulse({vdd} 0 3450n 0.2n 0.2n 599.8n 4000n)
vintegrate integrate_source 0 pulse(0 {vdd} 3500n 0.2n 0.2n 499.8n 4000n)
vreset1 reset1_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rautozero autozero_source autozero_in 100
rintegrate integrate_source integrate_in 100
rreset1 reset1_source reset1_in 100

* gate drivers on the rail
xbuf_autozero autozero autozero_in vdrv 0 sg13g2_buf_1
xinv_autozero autozero_n autozero_in vdrv 0 sg13g2_inv_1
xbuf_integrate integrate integrate_in vdrv 0 sg13g2_buf_1
xinv_integrate integrate_n integrate_in vdrv 0 sg13g2_inv_1
xbuf_reset1 reset1 reset1_in vdrv 0 sg13g2_buf_1
xinv_reset1 reset1_n reset1_in vdrv 0 sg13g2_inv_1

* simulator temperature and the kit's MIM capacitance per um2, for the figures
btemperature temperature 0 v=temper
vcap_area cap_area 0 {cap_carea * 1e15}

.control
set num_threads=1
save v(xintegrator1.hold) v(vg) v(temperature) v(cap_area)
tran 20n 16.05u
echo "integrator1: run done"
.include $ROOT/benches/measure/integrator1_alone.inc
.endc

.end
