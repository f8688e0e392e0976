.subckt buffer vdd vss inp inn outp outn nb

* followers
xm1  vdd inp outp vss sg13_lv_nmos w=20u l=0.5u ng=4  $ vgs about 0.45 V at 70 uA
xm2  vdd inn outn vss sg13_lv_nmos w=20u l=0.5u ng=4

* sinks, seven nb units each
xs1  outp nb vss vss sg13_lv_nmos w=14u l=2u ng=7
xs2  outn nb vss vss sg13_lv_nmos w=14u l=2u ng=7

.ends buffer
