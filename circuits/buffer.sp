.subckt buffer vdd vss inp inn outp outn nb

* followers
xm1  vdd inp outp vss sg13_lv_nmos w=20u l=0.5u ng=4  $ wide, for gm at 40 uA into 2 pF
xm2  vdd inn outn vss sg13_lv_nmos w=20u l=0.5u ng=4

* sinks, four nb units each
xs1  outp nb vss vss sg13_lv_nmos w=8u l=2u ng=4
xs2  outn nb vss vss sg13_lv_nmos w=8u l=2u ng=4

.ends buffer
