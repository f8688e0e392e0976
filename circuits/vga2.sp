.subckt vga2 vdd vss inp inn outp outn bgp bgm bpm nb pb
* the common-mode loop is closed here, its testbench opens it on the core
xcore vdd vss inp inn outp outn bgp bgm bpm nb pb vpo vpo vga2_core
.ends vga2

.subckt vga2_core vdd vss inp inn outp outn bgp bgm bpm nb pb vpo vpg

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
* ib widens the range and sets both gain ends
* the part from vdd less vref grows with supply and the fast models, as the quads' gain does, and holds the slow ends
xbgp vdd pb inps vdd sg13_lv_pmos w=0.5u l=11.2u ; near 0.19 uA at typical
xbgn vdd pb inns vdd sg13_lv_pmos w=0.5u l=11.2u
xbrp vdd vref inps vdd sg13_lv_pmos w=0.5u l=7.5u ; near 0.06 uA at typical, 0.19 uA at fast, 0.02 uA at slow
xbrn vdd vref inns vdd sg13_lv_pmos w=0.5u l=7.5u
xcgp inp inps cap_cmim w=58u l=58u ; 5 pF
xcgn inn inns cap_cmim w=58u l=58u

* gm quad on a common source resistor
xg1 dgn inp  sg vss sg13_lv_nmos w=2.4u l=0.5u ng=4 ; short fingers keep the gate load on vga1 small
xg2 dgp inn  sg vss sg13_lv_nmos w=2.4u l=0.5u ng=4
xg3 dgp inps sg vss sg13_lv_nmos w=2.4u l=0.5u ng=4
xg4 dgn inns sg vss sg13_lv_nmos w=2.4u l=0.5u ng=4
xrs sg vss vss rppd w=1u l=3u b=0 ; upper overdrive near 0.24 V at typical
xcgp1 outp vgc dgp vss sg13_lv_nmos w=10u l=0.5u ng=5 ; a quarter of the quad current after the bleed
xcgn1 outn vgc dgn vss sg13_lv_nmos w=10u l=0.5u ng=5

* quad replica, one finger per device on four source units
xr1 dr inp  sr vss sg13_lv_nmos w=0.6u l=0.5u
xr2 dr inn  sr vss sg13_lv_nmos w=0.6u l=0.5u
xr3 dr inps sr vss sg13_lv_nmos w=0.6u l=0.5u
xr4 dr inns sr vss sg13_lv_nmos w=0.6u l=0.5u
xrr1 sr sr1 vss rppd w=1u l=3u b=0
xrr2 sr1 sr2 vss rppd w=1u l=3u b=0
xrr3 sr2 sr3 vss rppd w=1u l=3u b=0
xrr4 sr3 vss vss rppd w=1u l=3u b=0
xcr pr vgc dr vss sg13_lv_nmos w=2u l=0.5u ; holds the replica drains at the quad's

* bleed sources, 3/2 of the replica a side, so three quarters of the quad current
* the triode degeneration follows mobility as the quad current does, so its drop holds over temperature
xpd pr pr pd vdd sg13_lv_pmos w=24u l=2u ng=2
xtd pd vss vdd vdd sg13_lv_pmos w=2.8u l=3.3u ng=2
xbp dgp pr bp vdd sg13_lv_pmos w=36u l=2u ng=3
xtp bp vss vdd vdd sg13_lv_pmos w=4.2u l=3.3u ng=3
xbn dgn pr bn vdd sg13_lv_pmos w=36u l=2u ng=3
xtn bn vss vdd vdd sg13_lv_pmos w=4.2u l=3.3u ng=3

* load strings, 2 vbl = 2.5u(1-x) * 41k, tapped one unit below the top
* four units against the gm string's five lift both gain ends by 1.9 dB
xslp opt bpm vdd vdd sg13_lv_pmos w=1.5u l=2u ; quarter bpm unit feeds the string
xsln ont bpm vdd vdd sg13_lv_pmos w=1.5u l=2u
xrlp1 opt outp vss rppd w=1u l=39.58u b=0 ; the tap holds the output common mode over vc
xrlp2 outp lp2 vss rppd w=1u l=39.58u b=0
xrlp3 lp2 lp3 vss rppd w=1u l=39.58u b=0
xrlp4 lp3 opb vss rppd w=1u l=39.58u b=0
xrln1 ont outn vss rppd w=1u l=39.58u b=0
xrln2 outn ln2 vss rppd w=1u l=39.58u b=0
xrln3 ln2 ln3 vss rppd w=1u l=39.58u b=0
xrln4 ln3 onb vss rppd w=1u l=39.58u b=0
xklp opb bgm klp vss sg13_lv_nmos w=0.5u l=2u ; quarter bgm sink
xkln onb bgm kln vss sg13_lv_nmos w=0.5u l=2u
xrklp klp vss vss rppd w=1u l=77.58u b=0
xrkln kln vss vss rppd w=1u l=77.58u b=0
xclbp opt opb cap_cmim w=58u l=58u ; 5 pF, holds the load gates together at 2 MHz
xclbn ont onb cap_cmim w=58u l=58u

* load quad, the gm quad's fingers at half the count
xl1 dlp opt sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xl2 dlp onb sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xl3 dln ont sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xl4 dln opb sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xclp outp vgc dlp vss sg13_lv_nmos w=20u l=0.5u ng=10 ; the gm cascodes' density
xcln outn vgc dln vss sg13_lv_nmos w=20u l=0.5u ng=10

* load common source, followers on the lower load gates
* the lower load devices then run at the followers' density at every gain
* the gates take the lower gates' average through a low-pass, so that above it the load holds the output common mode
xfa vdd fg sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xfb vdd fg sl vss sg13_lv_nmos w=1.2u l=0.5u ng=2
xrfa opb fg vss rhigh w=0.5u l=1000u b=0 ; 2.7M, nearly ninety times the three string units, so the lower gates keep the signal below the low-pass
xrfb onb fg vss rhigh w=0.5u l=1000u b=0
xcf fg vss cap_cmim w=8.2u l=8.2u ; 0.1 pF, the low-pass near 1.2 MHz as with 272k and 1 pF
xsk sl nb vss vss sg13_lv_nmos w=6u l=2u ng=3 ; three nb units
xsm sl bgm skm vss sg13_lv_nmos w=4u l=2u ng=2 ; two bgm units, the load current grows towards minimum gain
xrsm skm vss vss rppd w=2u l=19.19u b=0

* levels from the input centre, a gm finger pair as follower
xf1 vdd inp fd vss sg13_lv_nmos w=0.6u l=0.5u
xf2 vdd inn fd vss sg13_lv_nmos w=0.6u l=0.5u
xsf fd nb vss vss sg13_lv_nmos w=2u l=2u
xbc vgc pb vdd vdd sg13_lv_pmos w=1.5u l=2u
xdc vgc vgc sc vss sg13_lv_nmos w=2u l=0.5u ; cascode finger, quad drains at the gate peak less vt plus 50 mV
xrgc sc fd vss rppd w=1u l=400u b=0
xbr vref pb vdd vdd sg13_lv_pmos w=1.5u l=2u
xrrf vref fd vss rppd w=1u l=710u b=0 ; window's lower edge plus half the window
xcgc vgc vss cap_cmim w=20u l=20u
xcrf vref vss cap_cmim w=20u l=20u

* common-mode loop, two pairs compare each output with vref
xma1 da outp ta vss sg13_lv_nmos w=2u l=1u
xmb1 vpo vref ta vss sg13_lv_nmos w=2u l=1u
xma2 da outn tb vss sg13_lv_nmos w=2u l=1u
xmb2 vpo vref tb vss sg13_lv_nmos w=2u l=1u
xta ta nb vss vss sg13_lv_nmos w=1u l=2u
xtb tb nb vss vss sg13_lv_nmos w=1u l=2u
xpa da da vdd vdd sg13_lv_pmos w=3u l=2u
xpb vpo da vdd vdd sg13_lv_pmos w=3u l=2u
xcc vpo vdd cap_cmim w=34u l=34u ; 1.8 pF, dominant pole of the loop

* output sources, the load current and the quad's remaining quarter
xpp outp vpg vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ; wide, so vpo stays above the pairs' sources at slow
xpn outn vpg vdd vdd sg13_lv_pmos w=48u l=2u ng=8

.ends vga2_core
