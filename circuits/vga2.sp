.subckt vga2 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = 2.5u(1+x) * 51.2k
xrgp inp inps vss rppd w=1u l=198.6u b=0 ; 51.2k, vbg 0.2 V at x = +0.56
xrgn inn inns vss rppd w=1u l=198.6u b=0
xsgp inps bgp vss vss sg13_lv_nmos w=0.5u l=2u ; quarter unit
xsgn inns bgp vss vss sg13_lv_nmos w=0.5u l=2u
xcgp inp inps cap_cmim w=20u l=20u ; 0.6 pF, quarter of vga1
xcgn inn inns cap_cmim w=20u l=20u

* gm quad
xg1 outn inp  sg vss sg13_lv_nmos w=9u l=2u ng=8 ; quarter of vga1, fingers as wide as the replica
xg2 outp inn  sg vss sg13_lv_nmos w=9u l=2u ng=8
xg3 outp inps sg vss sg13_lv_nmos w=9u l=2u ng=8
xg4 outn inns sg vss sg13_lv_nmos w=9u l=2u ng=8
xrg sg vss vss rppd w=1u l=5.17u b=0 ; 1.4k

* load strings, vbl = 2.5u(1-x) * 36k
xslp opt bpm vdd vdd sg13_lv_pmos w=1.5u l=2u ; quarter unit
xsln ont bpm vdd vdd sg13_lv_pmos w=1.5u l=2u
xrlp1 opt outp vss rppd w=1u l=69.6u b=0 ; 18k half string
xrlp2 outp opb vss rppd w=1u l=69.6u b=0
xrln1 ont outn vss rppd w=1u l=69.6u b=0
xrln2 outn onb vss rppd w=1u l=69.6u b=0
xklp opb bgm vss vss sg13_lv_nmos w=0.5u l=2u
xkln onb bgm vss vss sg13_lv_nmos w=0.5u l=2u

* load quad
xl1 outp opt sl vss sg13_lv_nmos w=5u l=2u ; quarter of vga1
xl2 outp onb sl vss sg13_lv_nmos w=5u l=2u
xl3 outn ont sl vss sg13_lv_nmos w=5u l=2u
xl4 outn opb sl vss sg13_lv_nmos w=5u l=2u
xrl sl vss vss rppd w=1u l=18.4u b=0 ; 4.8k

* negative conductance
xnp outp outn sn vss sg13_lv_nmos w=0.5u l=2u ; quarter of vga1
xnn outn outp sn vss sg13_lv_nmos w=0.5u l=2u
xnt sn nb vss vss sg13_lv_nmos w=0.75u l=2u

* gm replica, 1/8, on the live inputs
xr1 pr inp  sr vss sg13_lv_nmos w=1.125u l=2u
xr2 pr inn  sr vss sg13_lv_nmos w=1.125u l=2u
xr3 pr inps sr vss sg13_lv_nmos w=1.125u l=2u
xr4 pr inns sr vss sg13_lv_nmos w=1.125u l=2u
xrr sr vss vss rppd w=1u l=43.2u b=0 ; 8 x quad source resistor
xrf pr nb vss vss sg13_lv_nmos w=1.55u l=2u ; (25u load + 3.75u pair) / 4

* pmos sources, 4 x the diode per side
xpd pr pr pd vdd sg13_lv_pmos w=7.5u l=1u
xrpd vdd pd vss rppd w=1u l=24.6u b=0 ; 6.4k
xpp outp pr pp vdd sg13_lv_pmos w=30u l=1u ng=4
xrpp vdd pp vss rppd w=1u l=5.94u b=0 ; 1.6k
xpn outn pr pn vdd sg13_lv_pmos w=30u l=1u ng=4
xrpn vdd pn vss rppd w=1u l=5.94u b=0

* wiring
cwp outp vss 20f ; output route to the next stage
cwn outn vss 20f

.ends vga2
