* loop of known gain

* T0/((1 + s/pole1)(1 + s/pole2)) from sense to drive, inverting, through a halving output divider
.subckt loop_stand_in sense drive gain=1 pole1=1 pole2=1
rload sense 0 1k
einput first 0 sense 0 {-2*gain}
rfirst first second 1k
cfirst second 0 {1/(6.283185307e3*pole1)}
ebuffer third 0 second 0 1
rsecond third fourth 1k
csecond fourth 0 {1/(6.283185307e3*pole2)}
eoutput fifth 0 fourth 0 1
routput fifth drive 1k
.ends loop_stand_in
