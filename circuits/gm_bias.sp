.subckt gm_bias vdd vss ntail

* beta multiplier, gm of xm1 = 1/rb with the 4x device in xm2
xm1  n1 n1 vss vss sg13_lv_nmos w=10u l=1u ng=2   $ gm reference, same fingers as one fga pair device
xm2  p1 n1 s2  vss sg13_lv_nmos w=40u l=1u ng=8   $ 4x xm1
xrb  s2 vss vss rppd w=2u l=26u                   $ rb = 3.4 kohm, gm = 1/rb at about 20 uA
xp1  p1 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xp2  n1 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* tail gate
* a separate wide diode gives the fga tail a low overdrive for its 0.15 V drain
xp3  ntail p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmt  ntail ntail vss vss sg13_lv_nmos w=20u l=1u ng=4   $ 20 uA at about 0.09 V overdrive
cnt  ntail vss 30f                                $ ntail to the fga

* start-up
xs1  st vss vdd vdd sg13_lv_pmos w=0.5u l=10u     $ weak pull-up
xs2  st n1 vss vss sg13_lv_nmos w=2u l=1u         $ turns the kick off once n1 is up
xs3  p1 st vss vss sg13_lv_nmos w=1u l=1u         $ pulls p1 down while n1 is low

.ends gm_bias
