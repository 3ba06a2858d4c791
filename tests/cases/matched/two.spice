* Two cells and no block
.subckt cccs_sf da db vss
Rw0 da da__1 10
Cw0 da__1 vss 5f
.ends cccs_sf
.subckt cccs_rin a1 b1 vss
Rw0 a1 a1__1 10
Cw0 a1__1 vss 5f
.ends cccs_rin
