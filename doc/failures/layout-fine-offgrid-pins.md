# Fine array: pin vias off the 5 nm grid

The Via1 on each buffer pin was centred on the pin shape, whose centre can lie on a 2.5 nm step. The vias and their Metal2 and Metal3 stubs were then off grid (Offgrid, V1.a, V2.a). The pin centres are now rounded to 5 nm before the vias are drawn.
