.subckt fga vdd vss inp inn outp outn ntail

* pair, outputs crossed so that outp follows inp
* gain = gm rl with gm = 1/rb from the gm reference, so a resistor ratio
xm1  outn inp  s vss sg13_lv_nmos w=10u l=1u ng=2  $ copy of the gm reference at its current
xm2  outp inn  s vss sg13_lv_nmos w=10u l=1u ng=2
xmt  s ntail vss vss sg13_lv_nmos w=40u l=1u ng=8  $ 2x the tail diode, 40 uA

* loads
xr1  vdd outn vss rppd w=2u l=124.4u               $ rl = 16 kohm, trimmed for 13.0 dB
xr2  vdd outp vss rppd w=2u l=124.4u
cop  outp vss 20f                                  $ route to the buffer
con  outn vss 20f

.ends fga
