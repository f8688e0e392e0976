.subckt vga2 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = 2.5u(1+x) * 51.2k
xrgp1 inp gp1 vss rppd w=1u l=49.55u b=0 ; four 12.8k units, vbg 0.2 V at x = +0.57
xrgp2 gp1 gp2 vss rppd w=1u l=49.55u b=0
xrgp3 gp2 gp3 vss rppd w=1u l=49.55u b=0
xrgp4 gp3 inps vss rppd w=1u l=49.55u b=0
xrgn1 inn gn1 vss rppd w=1u l=49.55u b=0
xrgn2 gn1 gn2 vss rppd w=1u l=49.55u b=0
xrgn3 gn2 gn3 vss rppd w=1u l=49.55u b=0
xrgn4 gn3 inns vss rppd w=1u l=49.55u b=0
xsgp inps bgp sgp vss sg13_lv_nmos w=0.5u l=2u ; quarter sink, 0.5u on 20k keeps the unit's density and drop
xsgn inns bgp sgn vss sg13_lv_nmos w=0.5u l=2u
xrsgp sgp vss vss rppd w=1u l=77.58u b=0
xrsgn sgn vss vss rppd w=1u l=77.58u b=0
xcgp inp inps cap_cmim w=58u l=58u ; 5 pF
xcgn inn inns cap_cmim w=58u l=58u

* gm quad
xg1 dgn inp  sg vss sg13_lv_nmos w=9u l=1u ng=4 ; 2.25u/1u fingers keep the load on vga1's output small
xg2 dgp inn  sg vss sg13_lv_nmos w=9u l=1u ng=4
xg3 dgp inps sg vss sg13_lv_nmos w=9u l=1u ng=4
xg4 dgn inns sg vss sg13_lv_nmos w=9u l=1u ng=4
xtg sg nb vss vss sg13_lv_nmos w=16u l=2u ng=8 ; tail, 8 nb units
xcgp1 outp vgc dgp vss sg13_lv_nmos w=45u l=1u ng=10 ; wide, for a small vdsat
xcgn1 outn vgc dgn vss sg13_lv_nmos w=45u l=1u ng=10

* load strings, vbl = 10u(1-x) * 7k less the top sink, tapped at the output
xslp opt bpm vdd vdd sg13_lv_pmos w=6u l=2u ; unit, 10u(1-x)
xsln ont bpm vdd vdd sg13_lv_pmos w=6u l=2u
xrlp1 opt outp vss rppd w=1u l=13.35u b=0 ; 3.5k half string
xrlp2 outp opb vss rppd w=1u l=13.35u b=0
xrln1 ont outn vss rppd w=1u l=13.35u b=0
xrln2 outn onb vss rppd w=1u l=13.35u b=0
xklp opb bgm klp vss sg13_lv_nmos w=2u l=2u ; degenerated unit
xkln onb bgm kln vss sg13_lv_nmos w=2u l=2u
xrklp klp vss vss rppd w=1u l=19.19u b=0
xrkln kln vss vss rppd w=1u l=19.19u b=0
xctp1 opt nb ctp1 vss sg13_lv_nmos w=1.5u l=2u ; stacked nb copy, 1.7 uA off the top half widens the vbl ratio
xctp2 ctp1 nb ctp2 vss sg13_lv_nmos w=1.5u l=2u
xctp3 ctp2 nb vss vss sg13_lv_nmos w=1.5u l=2u
xctn1 ont nb ctn1 vss sg13_lv_nmos w=1.5u l=2u
xctn2 ctn1 nb ctn2 vss sg13_lv_nmos w=1.5u l=2u
xctn3 ctn2 nb vss vss sg13_lv_nmos w=1.5u l=2u

* load quad
xl1 dlp opt sl vss sg13_lv_nmos w=4.5u l=0.3u ng=1 ; short, for a small gate load on the output
xl2 dlp onb sl vss sg13_lv_nmos w=4.5u l=0.3u ng=1
xl3 dln ont sl vss sg13_lv_nmos w=4.5u l=0.3u ng=1
xl4 dln opb sl vss sg13_lv_nmos w=4.5u l=0.3u ng=1
xfl vdd vcr sl vss sg13_lv_nmos w=4.5u l=0.3u ng=1 ; load fingers near the load density, so the output sits near vcr
xsk sl nb vss vss sg13_lv_nmos w=14u l=2u ng=7 ; nb units, load and follower current
xbr vcr pb vdd vdd sg13_lv_pmos w=6u l=2u
xrr2 vcr vss vss rppd w=1u l=261.82u b=0 ; 67.3k, sets the output common mode
xkp sl bgp kp vss sg13_lv_nmos w=1.1u l=2u ; bgp copy, holds the common mode as vbl widens
xrkp kp vss vss rppd w=0.55u l=19.19u b=0
xclp outp vgc dlp vss sg13_lv_nmos w=27u l=1u ng=6 ; wide, for a small vdsat
xcln outn vgc dln vss sg13_lv_nmos w=27u l=1u ng=6

* cascode gates, a pb unit through a cascode finger on an rppd
xbc vgc pb vdd vdd sg13_lv_pmos w=6u l=2u
xdc vgc vgc sc vss sg13_lv_nmos w=4.5u l=1u ; cascode finger, quad drains near 10u * 47k
xrgc sc vss vss rppd w=1u l=182.68u b=0

* pmos sources, degenerated pb fingers
xpp outp pb pp pp sg13_lv_pmos w=84u l=2u ng=14 ; tail and load current
xrpp pp vdd vss rppd w=1u l=5.57u b=0 ; 1.5k, degeneration for noise
xpn outn pb pn pn sg13_lv_pmos w=84u l=2u ng=14
xrpn pn vdd vss rppd w=1u l=5.57u b=0

* wiring
cwp outp vss 20f ; output route to the next stage
cwn outn vss 20f

.ends vga2
