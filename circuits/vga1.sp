.subckt vga1 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = 10u(1+x) * 12.8k
xrgp inp inps vss rppd w=1u l=49.5u b=0 ; 12.8k, vbg 0.2 V at x = +0.56
xrgn inn inns vss rppd w=1u l=49.5u b=0
xsgp inps bgp vss vss sg13_lv_nmos w=2u l=2u ; unit sink, 10u(1+x)
xsgn inns bgp vss vss sg13_lv_nmos w=2u l=2u
xcgp inp inps cap_cmim w=40u l=40u ; 2.4 pF across the string to cut its delay into the lower gate
xcgn inn inns cap_cmim w=40u l=40u

* gm quad
xg1 outn inp  sg vss sg13_lv_nmos w=36u l=2u ng=8 ; k = 3 mA/V2, 2k vbg = 1.2 mS, fingers as wide as the replica
xg2 outp inn  sg vss sg13_lv_nmos w=36u l=2u ng=8
xg3 outp inps sg vss sg13_lv_nmos w=36u l=2u ng=8
xg4 outn inns sg vss sg13_lv_nmos w=36u l=2u ng=8
xrg sg vss vss rppd w=4u l=5.2u b=0 ; 350 ohm, drops the quad to about 0.25 V overdrive

* load strings, vbl = 10u(1-x) * 9k, tapped at the output
xslp opt bpm vdd vdd sg13_lv_pmos w=6u l=2u ; unit source, 10u(1-x)
xsln ont bpm vdd vdd sg13_lv_pmos w=6u l=2u
xrlp1 opt outp vss rppd w=1u l=17.2u b=0 ; 4.5k half string
xrlp2 outp opb vss rppd w=1u l=17.2u b=0
xrln1 ont outn vss rppd w=1u l=17.2u b=0
xrln2 outn onb vss rppd w=1u l=17.2u b=0
xklp opb bgm vss vss sg13_lv_nmos w=2u l=2u ; unit sink, 10u(1-x)
xkln onb bgm vss vss sg13_lv_nmos w=2u l=2u

* load quad
xl1 outp opt sl vss sg13_lv_nmos w=20u l=2u ng=4 ; kl = kg / 1.8, places the top near +15.5 dB with the chain loads
xl2 outp onb sl vss sg13_lv_nmos w=20u l=2u ng=4
xl3 outn ont sl vss sg13_lv_nmos w=20u l=2u ng=4
xl4 outn opb sl vss sg13_lv_nmos w=20u l=2u ng=4
xrl sl vss vss rppd w=2u l=9.05u b=0 ; 1.2k, sets the output common mode

* negative conductance
xnp outp outn sn vss sg13_lv_nmos w=2u l=2u ; cancels about half of the drain conductance
xnn outn outp sn vss sg13_lv_nmos w=2u l=2u
xnt sn nb vss vss sg13_lv_nmos w=3u l=2u ; 15 uA tail

* gm replica, 1/8, on the live inputs
xr1 pr inp  sr vss sg13_lv_nmos w=4.5u l=2u
xr2 pr inn  sr vss sg13_lv_nmos w=4.5u l=2u
xr3 pr inps sr vss sg13_lv_nmos w=4.5u l=2u
xr4 pr inns sr vss sg13_lv_nmos w=4.5u l=2u
xrr sr vss vss rppd w=1u l=10.6u b=0 ; 8 x quad source resistor
xrf pr nb vss vss sg13_lv_nmos w=6.2u l=2u ; (100u load + 10u dac + 2.5u next strings + 7.5u pair) / 4

* pmos sources, 4 x the diode per side
xpd pr pr pd vdd sg13_lv_pmos w=30u l=1u ng=4
xrpd vdd pd vss rppd w=1u l=5.94u b=0 ; 1.6k
xpp outp pr pp vdd sg13_lv_pmos w=120u l=1u ng=16 ; about 400 uA
xrpp vdd pp vss rppd w=4u l=5.94u b=0 ; 400 ohm degeneration for noise
xpn outn pr pn vdd sg13_lv_pmos w=120u l=1u ng=16
xrpn vdd pn vss rppd w=4u l=5.94u b=0

* wiring
cwp outp vss 20f ; output route to the next stage
cwn outn vss 20f

.ends vga1
