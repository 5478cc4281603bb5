* Front-end dummies for the kit's KLayout LVS
* The ring of 28 capacitor pieces around the array, both plates on vss
Cdummy_ring vss vss cap_cmim w=6.615u l=6.615u m=28
