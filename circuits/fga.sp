.subckt fga vdd vss inp inn outp outn ntail

* degenerated pair, outputs crossed so that outp follows inp
* gain = rl gm / (1 + gm rs) with gm = 4 ln 4 / rb, a resistor ratio
xm1  dn inp sp vss sg13_lv_nmos w=60u l=0.5u ng=12  $ four gm references, weak inversion
xm2  dp inn sn vss sg13_lv_nmos w=60u l=0.5u ng=12
xc1  outn vcg dn vss sg13_lv_nmos w=60u l=0.5u ng=12  $ cascodes, the pair's drain conductance moved the gain between corners
xc2  outp vcg dp vss sg13_lv_nmos w=60u l=0.5u ng=12
xrs1 sp rs vss rppd w=2u l=26u b=0                    $ 2 rs between the sources, no dc drop
xrs2 rs sn vss rppd w=2u l=26u b=0
xt1  sp ntail tp vss sg13_lv_nmos w=20u l=1u ng=4    $ four tail fingers a side
xt2  sn ntail tn vss sg13_lv_nmos w=20u l=1u ng=4
xrtp tp vss vss rppd w=4u l=77.58u b=0                $ 5k, a quarter of the tail diode's
xrtn tn vss vss rppd w=4u l=77.58u b=0

* cascode gate, the input centre plus a fifth of its distance to vdd
xra1 inp ra1 vss rhigh w=0.5u l=77u b=0              $ 250k units
xra2 ra1 m vss rhigh w=0.5u l=77u b=0
xra3 inn ra3 vss rhigh w=0.5u l=77u b=0
xra4 ra3 m vss rhigh w=0.5u l=77u b=0
xrc1 vdd rc1 vss rhigh w=0.5u l=77u b=0
xrc2 rc1 rc2 vss rhigh w=0.5u l=77u b=0
xrc3 rc2 rc3 vss rhigh w=0.5u l=77u b=0
xrc4 rc3 vcg vss rhigh w=0.5u l=77u b=0
xrc5 vcg m vss rhigh w=0.5u l=77u b=0
xccg vcg vss cap_cmim w=26u l=26u                     $ 1 pF

* loads
xr1a vdd r1 vss rppd w=2u l=26u b=0                   $ rl, six units
xr1b r1 r2 vss rppd w=2u l=26u b=0
xr1c r2 r3 vss rppd w=2u l=26u b=0
xr1d r3 r4 vss rppd w=2u l=26u b=0
xr1e r4 r5 vss rppd w=2u l=26u b=0
xr1f r5 outn vss rppd w=2u l=26u b=0
xr2a vdd q1 vss rppd w=2u l=26u b=0
xr2b q1 q2 vss rppd w=2u l=26u b=0
xr2c q2 q3 vss rppd w=2u l=26u b=0
xr2d q3 q4 vss rppd w=2u l=26u b=0
xr2e q4 q5 vss rppd w=2u l=26u b=0
xr2f q5 outp vss rppd w=2u l=26u b=0
cop  outp vss 20f                                     $ route to the buffer
con  outn vss 20f

.ends fga
