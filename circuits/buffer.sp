.subckt buffer vdd vss inp inn outp outn nb

* followers
xm1  vdd inp outp vss sg13_lv_nmos w=20u l=0.5u ng=4  $ vgs about 0.43 V at 50 uA
xm2  vdd inn outn vss sg13_lv_nmos w=20u l=0.5u ng=4

* sinks, five nb units each
xs1  outp nb vss vss sg13_lv_nmos w=10u l=2u ng=5
xs2  outn nb vss vss sg13_lv_nmos w=10u l=2u ng=5

.ends buffer
