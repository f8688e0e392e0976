.subckt gm_bias vdd vss ntail

* beta multiplier in weak inversion, gm of xm1 = ln 4 / rb
xm1  n1 n1 vss vss sg13_lv_nmos w=15u l=0.5u ng=3   $ a quarter of one fga pair device, at its density
xm2  d2 n1 s2  vss sg13_lv_nmos w=60u l=0.5u ng=12  $ 4x xm1
xc2  p1 vc d2  vss sg13_lv_nmos w=20u l=1u ng=4    $ holds xm2's drain at xm1's, against the drain-induced shift in weak inversion
xrb1 s2 r1 vss rppd w=2u l=26u b=0                 $ rb, three fga resistor units
xrb2 r1 r2 vss rppd w=2u l=26u b=0
xrb3 r2 vss vss rppd w=2u l=26u b=0
xp1  p1 p1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2     $ long, so the copies barely follow their drains
xp2  n1 p1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2

* cascode gate, xm1 and xc2 copies stacked
xp4  vc p1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xc3  vc vc d3 vss sg13_lv_nmos w=20u l=1u ng=4
xm3  d3 d3 vss vss sg13_lv_nmos w=15u l=0.5u ng=3

* tail gate, one reference finger at the reference current
xp3  ntail p1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmt  ntail ntail st1 vss sg13_lv_nmos w=5u l=1u
xrt  st1 vss vss rppd w=1u l=77.58u b=0             $ 20k, the fga tails carry a quarter
cnt  ntail vss 30f                                $ ntail to the fga

* start-up
xs1  st vss vdd vdd sg13_lv_pmos w=0.5u l=10u     $ weak pull-up
xs2  st n1 vss vss sg13_lv_nmos w=20u l=1u ng=4   $ turns the kick off once n1 is up, wide for the low n1 of weak inversion
xs3  p1 st vss vss sg13_lv_nmos w=1u l=1u         $ pulls p1 down while n1 is low

.ends gm_bias
