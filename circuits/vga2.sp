.subckt vga2 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = (2.5u(1+x) - ib) * 51.2k
xrgp1 inp gp1 vss rppd w=1u l=39.58u b=0 ; five 10.24k units, shared with the load strings
xrgp2 gp1 gp2 vss rppd w=1u l=39.58u b=0
xrgp3 gp2 gp3 vss rppd w=1u l=39.58u b=0
xrgp4 gp3 gp4 vss rppd w=1u l=39.58u b=0
xrgp5 gp4 inps vss rppd w=1u l=39.58u b=0
xrgn1 inn gn1 vss rppd w=1u l=39.58u b=0
xrgn2 gn1 gn2 vss rppd w=1u l=39.58u b=0
xrgn3 gn2 gn3 vss rppd w=1u l=39.58u b=0
xrgn4 gn3 gn4 vss rppd w=1u l=39.58u b=0
xrgn5 gn4 inns vss rppd w=1u l=39.58u b=0
xsgp inps bgp sgp vss sg13_lv_nmos w=0.5u l=2u ; quarter sink, 0.5u on 20k keeps the unit's density and drop
xsgn inns bgp sgn vss sg13_lv_nmos w=0.5u l=2u
xrsgp sgp vss vss rppd w=1u l=77.58u b=0
xrsgn sgn vss vss rppd w=1u l=77.58u b=0
xbgp vdd pb inps vdd sg13_lv_pmos w=0.5u l=6.5u ; a small pb fraction, ib near 0.4 uA widens the range
xbgn vdd pb inns vdd sg13_lv_pmos w=0.5u l=6.5u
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

* load strings, 2 vbl = (2.5u(1-x) - 0.8 ib) * 51.2k, tapped one unit below the top
xslp opt bpm vdd vdd sg13_lv_pmos w=1.5u l=2u ; quarter bpm unit feeds the string
xsln ont bpm vdd vdd sg13_lv_pmos w=1.5u l=2u
xrlp1 opt outp vss rppd w=1u l=39.58u b=0 ; the tap holds the output common mode over vc
xrlp2 outp lp2 vss rppd w=1u l=39.58u b=0
xrlp3 lp2 lp3 vss rppd w=1u l=39.58u b=0
xrlp4 lp3 lp4 vss rppd w=1u l=39.58u b=0
xrlp5 lp4 opb vss rppd w=1u l=39.58u b=0
xrln1 ont outn vss rppd w=1u l=39.58u b=0
xrln2 outn ln2 vss rppd w=1u l=39.58u b=0
xrln3 ln2 ln3 vss rppd w=1u l=39.58u b=0
xrln4 ln3 ln4 vss rppd w=1u l=39.58u b=0
xrln5 ln4 onb vss rppd w=1u l=39.58u b=0
xblp vdd pb opb vdd sg13_lv_pmos w=0.5u l=6.5u ; the load side of ib
xbln vdd pb onb vdd sg13_lv_pmos w=0.5u l=6.5u
xklp opb bgm klp vss sg13_lv_nmos w=0.5u l=2u ; quarter bgm sink
xkln onb bgm kln vss sg13_lv_nmos w=0.5u l=2u
xrklp klp vss vss rppd w=1u l=77.58u b=0
xrkln kln vss vss rppd w=1u l=77.58u b=0
xclbp opt opb cap_cmim w=58u l=58u ; 5 pF, holds the load gates together at 2 MHz
xclbn ont onb cap_cmim w=58u l=58u

* load quad, the gm quad's fingers at half the count
xl1 dlp opt sl vss sg13_lv_nmos w=4.5u l=1u ng=2
xl2 dlp onb sl vss sg13_lv_nmos w=4.5u l=1u ng=2
xl3 dln ont sl vss sg13_lv_nmos w=4.5u l=1u ng=2
xl4 dln opb sl vss sg13_lv_nmos w=4.5u l=1u ng=2
xclp outp vgc dlp vss sg13_lv_nmos w=27u l=1u ng=6 ; wide, for a small vdsat
xcln outn vgc dln vss sg13_lv_nmos w=27u l=1u ng=6

* load common source, follower on a sink at the load current
xfl vdd vcr sl vss sg13_lv_nmos w=4.5u l=1u ng=2 ; load fingers near the upper devices' density
xbr vcr pb vdd vdd sg13_lv_pmos w=6u l=2u
xrr2 vcr vss vss rppd w=1u l=261.82u b=0 ; 67.3k, sets the output common mode
xsk sl nb vss vss sg13_lv_nmos w=12u l=2u ng=6 ; nb units, half the tail for the load and two for the follower

* cascode gates, a pb unit through a cascode finger on an rppd
xbc vgc pb vdd vdd sg13_lv_pmos w=6u l=2u
xdc vgc vgc sc vss sg13_lv_nmos w=4.5u l=1u ; cascode finger, quad drains near 10u * 47k
xrgc sc vss vss rppd w=1u l=182.68u b=0

* pmos sources, six times a degenerated diode on one nb unit
xdn fd nb vss vss sg13_lv_nmos w=2u l=2u ; drain held near the tail's by the pair below
xcf1 pr inp fd vss sg13_lv_nmos w=2.25u l=1u
xcf2 pr inn fd vss sg13_lv_nmos w=2.25u l=1u
xpd pr pr pd pd sg13_lv_pmos w=6u l=2u
xrpd pd vdd vss rppd w=1u l=34.77u b=0 ; 9k
xpp outp pr pp pp sg13_lv_pmos w=36u l=2u ng=6 ; half the tail and half the load
xrpp pp vdd vss rppd w=1u l=5.57u b=0 ; 1.5k, degeneration for noise
xpn outn pr pn pn sg13_lv_pmos w=36u l=2u ng=6
xrpn pn vdd vss rppd w=1u l=5.57u b=0

* wiring
cwp outp vss 20f ; output route to the next stage
cwn outn vss 20f

.ends vga2
