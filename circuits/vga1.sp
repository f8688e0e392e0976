.subckt vga1 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = 10u(1+x) * 12.8k
xrgp inp inps vss rppd w=1u l=49.55u b=0 ; vbg 0.2 V at x = +0.57
xrgn inn inns vss rppd w=1u l=49.55u b=0
xsgp inps bgp sgp vss sg13_lv_nmos w=2u l=2u ; degenerated unit sink, 10u(1+x)
xsgn inns bgp sgn vss sg13_lv_nmos w=2u l=2u
xrsgp sgp vss vss rppd w=1u l=19.19u b=0 ; 5k
xrsgn sgn vss vss rppd w=1u l=19.19u b=0
xcgp inp inps cap_cmim w=116u l=116u ; 20 pF, holds the lower gates to the input at 2 MHz
xcgn inn inns cap_cmim w=116u l=116u

* gm quad
xg1 dgn inp  sg vss sg13_lv_nmos w=54u l=2u ng=12 ; 4.5u fingers as in the dac replica
xg2 dgp inn  sg vss sg13_lv_nmos w=54u l=2u ng=12
xg3 dgp inps sg vss sg13_lv_nmos w=54u l=2u ng=12
xg4 dgn inns sg vss sg13_lv_nmos w=54u l=2u ng=12
xrg sg vss vss rppd w=12u l=1.6u b=0 ; 40 ohm, the replica's over 6
xcgp1 outp vgc dgp vss sg13_lv_nmos w=180u l=1u ng=40 ; wide, for a small vdsat
xcgn1 outn vgc dgn vss sg13_lv_nmos w=180u l=1u ng=40

* load strings, vbl = 40u(1-x) * 2k less the top sink, tapped at the output
xslp opt bpm vdd vdd sg13_lv_pmos w=24u l=2u ng=4 ; four units, 40u(1-x)
xsln ont bpm vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xrlp1 opt outp vss rppd w=1u l=3.62u b=0 ; 1k half string
xrlp2 outp opb vss rppd w=1u l=3.62u b=0
xrln1 ont outn vss rppd w=1u l=3.62u b=0
xrln2 outn onb vss rppd w=1u l=3.62u b=0
xklp opb bgm klp vss sg13_lv_nmos w=8u l=2u ng=4 ; four degenerated units a side
xkln onb bgm kln vss sg13_lv_nmos w=8u l=2u ng=4
xrklp klp vss vss rppd w=4u l=19.19u b=0
xrkln kln vss vss rppd w=4u l=19.19u b=0
xctp1 opt nb ctp1 vss sg13_lv_nmos w=6u l=2u ng=3 ; stacked nb copy, 6.7 uA off the top half widens the vbl ratio
xctp2 ctp1 nb ctp2 vss sg13_lv_nmos w=6u l=2u ng=3
xctp3 ctp2 nb vss vss sg13_lv_nmos w=6u l=2u ng=3
xctn1 ont nb ctn1 vss sg13_lv_nmos w=6u l=2u ng=3
xctn2 ctn1 nb ctn2 vss sg13_lv_nmos w=6u l=2u ng=3
xctn3 ctn2 nb vss vss sg13_lv_nmos w=6u l=2u ng=3

* load quad
xl1 dlp opt sl vss sg13_lv_nmos w=18u l=0.3u ng=4 ; short, for a small gate load on the output
xl2 dlp onb sl vss sg13_lv_nmos w=18u l=0.3u ng=4
xl3 dln ont sl vss sg13_lv_nmos w=18u l=0.3u ng=4
xl4 dln opb sl vss sg13_lv_nmos w=18u l=0.3u ng=4
xfl vdd vcr sl vss sg13_lv_nmos w=9u l=0.3u ng=2 ; load fingers near the load density, so the output sits near vcr
xsk sl nb vss vss sg13_lv_nmos w=8u l=2u ng=4 ; nb units, load and follower current
xbr vcr pb vdd vdd sg13_lv_pmos w=6u l=2u
xrr2 vcr vss vss rppd w=1u l=253.41u b=0 ; 65.2k, sets the output common mode
xks sl bgm ks vss sg13_lv_nmos w=64u l=2u ng=32 ; bgm units, so the follower current follows the load current over vc
xrks ks vss vss rppd w=32u l=19.19u b=0
xclp outp vgc dlp vss sg13_lv_nmos w=180u l=1u ng=40 ; wide, for a small vdsat
xcln outn vgc dln vss sg13_lv_nmos w=180u l=1u ng=40

* cascode gates, a pb unit through a cascode finger on an rppd
xbc vgc pb vdd vdd sg13_lv_pmos w=6u l=2u
xdc vgc vgc sc vss sg13_lv_nmos w=4.5u l=1u ; cascode finger, quad drains near 10u * 46k
xrgc sc vss vss rppd w=1u l=178.79u b=0

* gm replica, 1/6, on the live inputs, with the load current
xr1 dr inp  sr vss sg13_lv_nmos w=9u l=2u ng=2
xr2 dr inn  sr vss sg13_lv_nmos w=9u l=2u ng=2
xr3 dr inps sr vss sg13_lv_nmos w=9u l=2u ng=2
xr4 dr inns sr vss sg13_lv_nmos w=9u l=2u ng=2
xrr sr vss vss rppd w=2u l=1.6u b=0
xrf dr nb vss vss sg13_lv_nmos w=4u l=2u ng=2 ; two nb units, fixed load current
xrv dr bgm rv vss sg13_lv_nmos w=8u l=2u ng=4 ; four bgm units, more load current at low gain
xrrv rv vss vss rppd w=4u l=19.19u b=0
xcr pr vgc dr vss sg13_lv_nmos w=72u l=1u ng=16 ; holds the replica drains at the quad's

* pmos sources, 3 x the diode a side
xpd pr pr pd pd sg13_lv_pmos w=144u l=2u ng=12
xrpd pd vdd vss rppd w=1u l=3.37u b=0 ; 0.94k, degeneration for noise and output resistance
xpp outp pr pp pp sg13_lv_pmos w=432u l=2u ng=36
xrpp pp vdd vss rppd w=3u l=3.37u b=0
xpn outn pr pn pn sg13_lv_pmos w=432u l=2u ng=36
xrpn pn vdd vss rppd w=3u l=3.37u b=0

* wiring
cwp outp vss 20f ; output route to the next stage
cwn outn vss 20f

.ends vga1
