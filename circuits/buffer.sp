.subckt buffer vdd vss inp inn outp outn nb

* followers
xm1  vdd inp outp vss sg13_lv_nmos w=40u l=0.3u ng=8  $ wide and short, keeps gm at 30 uA into 2 pF and lifts the sinks' headroom
xm2  vdd inn outn vss sg13_lv_nmos w=40u l=0.3u ng=8

* sinks, three nb units each
xs1  outp nb vss vss sg13_lv_nmos w=6u l=2u ng=3
xs2  outn nb vss vss sg13_lv_nmos w=6u l=2u ng=3

.ends buffer
