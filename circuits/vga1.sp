.subckt vga1 vdd vss inp inn outp outn bgp bgm bpm nb pb

* gm strings, vbg = (10u(1+x) - ib) * 12.8k
xrgp1 inp gp1 vss rppd w=1u l=9.69u b=0 ; five 2.56k units, shared with the load strings
xrgp2 gp1 gp2 vss rppd w=1u l=9.69u b=0
xrgp3 gp2 gp3 vss rppd w=1u l=9.69u b=0
xrgp4 gp3 gp4 vss rppd w=1u l=9.69u b=0
xrgp5 gp4 inps vss rppd w=1u l=9.69u b=0
xrgn1 inn gn1 vss rppd w=1u l=9.69u b=0
xrgn2 gn1 gn2 vss rppd w=1u l=9.69u b=0
xrgn3 gn2 gn3 vss rppd w=1u l=9.69u b=0
xrgn4 gn3 gn4 vss rppd w=1u l=9.69u b=0
xrgn5 gn4 inns vss rppd w=1u l=9.69u b=0
xsgp inps bgp sgp vss sg13_lv_nmos w=2u l=2u ; degenerated unit sink, 10u(1+x)
xsgn inns bgp sgn vss sg13_lv_nmos w=2u l=2u
xrsgp sgp vss vss rppd w=1u l=19.19u b=0 ; 5k
xrsgn sgn vss vss rppd w=1u l=19.19u b=0
xbgp1 vdd pb bgp1 vdd sg13_lv_pmos w=6u l=2u ; seven stacked pb units, ib near 1.4 uA widens the range
xbgp2 bgp1 pb bgp2 vdd sg13_lv_pmos w=6u l=2u
xbgp3 bgp2 pb bgp3 vdd sg13_lv_pmos w=6u l=2u
xbgp4 bgp3 pb bgp4 vdd sg13_lv_pmos w=6u l=2u
xbgp5 bgp4 pb bgp5 vdd sg13_lv_pmos w=6u l=2u
xbgp6 bgp5 pb bgp6 vdd sg13_lv_pmos w=6u l=2u
xbgp7 bgp6 pb inps vdd sg13_lv_pmos w=6u l=2u
xbgn1 vdd pb bgn1 vdd sg13_lv_pmos w=6u l=2u
xbgn2 bgn1 pb bgn2 vdd sg13_lv_pmos w=6u l=2u
xbgn3 bgn2 pb bgn3 vdd sg13_lv_pmos w=6u l=2u
xbgn4 bgn3 pb bgn4 vdd sg13_lv_pmos w=6u l=2u
xbgn5 bgn4 pb bgn5 vdd sg13_lv_pmos w=6u l=2u
xbgn6 bgn5 pb bgn6 vdd sg13_lv_pmos w=6u l=2u
xbgn7 bgn6 pb inns vdd sg13_lv_pmos w=6u l=2u
xcgp inp inps cap_cmim w=116u l=116u ; 20 pF, holds the lower gates to the input at 2 MHz
xcgn inn inns cap_cmim w=116u l=116u

* gm quad
xg1 dgn inp  sg vss sg13_lv_nmos w=54u l=2u ng=12 ; 4.5u fingers as in the dac replica
xg2 dgp inn  sg vss sg13_lv_nmos w=54u l=2u ng=12
xg3 dgp inps sg vss sg13_lv_nmos w=54u l=2u ng=12
xg4 dgn inns sg vss sg13_lv_nmos w=54u l=2u ng=12
xrg sg vss vss rppd w=12u l=1.6u b=0 ; 40 ohm, the replica's over 6
xcgp1 outp vgc dgp vss sg13_lv_nmos w=180u l=0.5u ng=40 ; wide and short, so vdsat stays within the window above the drains at 85 C
xcgn1 outn vgc dgn vss sg13_lv_nmos w=180u l=0.5u ng=40

* load strings, 2 vbl = (10u(1-x) - 0.8 ib) * 12.8k, tapped one unit below the top
xslp opt bpm vdd vdd sg13_lv_pmos w=6u l=2u ; bpm unit feeds the string
xsln ont bpm vdd vdd sg13_lv_pmos w=6u l=2u
xrlp1 opt outp vss rppd w=1u l=9.69u b=0 ; the tap holds the output common mode over vc
xrlp2 outp lp2 vss rppd w=1u l=9.69u b=0
xrlp3 lp2 lp3 vss rppd w=1u l=9.69u b=0
xrlp4 lp3 lp4 vss rppd w=1u l=9.69u b=0
xrlp5 lp4 opb vss rppd w=1u l=9.69u b=0
xrln1 ont outn vss rppd w=1u l=9.69u b=0
xrln2 outn ln2 vss rppd w=1u l=9.69u b=0
xrln3 ln2 ln3 vss rppd w=1u l=9.69u b=0
xrln4 ln3 ln4 vss rppd w=1u l=9.69u b=0
xrln5 ln4 onb vss rppd w=1u l=9.69u b=0
xklp opb bgm klp vss sg13_lv_nmos w=2u l=2u ; degenerated bgm unit
xkln onb bgm kln vss sg13_lv_nmos w=2u l=2u
xrklp klp vss vss rppd w=1u l=19.19u b=0
xrkln kln vss vss rppd w=1u l=19.19u b=0
xblp1 vdd pb blp1 vdd sg13_lv_pmos w=6u l=2u ; six stacked pb units, the load side of ib
xblp2 blp1 pb blp2 vdd sg13_lv_pmos w=6u l=2u
xblp3 blp2 pb blp3 vdd sg13_lv_pmos w=6u l=2u
xblp4 blp3 pb blp4 vdd sg13_lv_pmos w=6u l=2u
xblp5 blp4 pb blp5 vdd sg13_lv_pmos w=6u l=2u
xblp6 blp5 pb opb vdd sg13_lv_pmos w=6u l=2u
xbln1 vdd pb bln1 vdd sg13_lv_pmos w=6u l=2u
xbln2 bln1 pb bln2 vdd sg13_lv_pmos w=6u l=2u
xbln3 bln2 pb bln3 vdd sg13_lv_pmos w=6u l=2u
xbln4 bln3 pb bln4 vdd sg13_lv_pmos w=6u l=2u
xbln5 bln4 pb bln5 vdd sg13_lv_pmos w=6u l=2u
xbln6 bln5 pb onb vdd sg13_lv_pmos w=6u l=2u
xclbp opb opt cap_cmim w=116u l=116u ; 20 pF, holds the load gates together at 2 MHz, its lower plate and that plate's stray capacitance on the upper gate
xclbn onb ont cap_cmim w=116u l=116u

* load quad, the gm quad's fingers at half the count
xl1 dlp opt  sl vss sg13_lv_nmos w=27u l=2u ng=6
xl2 dlp onb  sl vss sg13_lv_nmos w=27u l=2u ng=6
xl3 dln ont  sl vss sg13_lv_nmos w=27u l=2u ng=6
xl4 dln opb  sl vss sg13_lv_nmos w=27u l=2u ng=6
xclp outp vgc dlp vss sg13_lv_nmos w=90u l=0.5u ng=20 ; the gm cascodes' density at the load current
xcln outn vgc dln vss sg13_lv_nmos w=90u l=0.5u ng=20

* load common source, follower on a sink at the load current
xfl vdd vcr sl vss sg13_lv_nmos w=4.5u l=2u ; one load finger at the upper devices' density
xbr vcr pb vdd vdd sg13_lv_pmos w=6u l=2u
xrr2 vcr vss vss rppd w=1u l=255.94u b=0 ; 65.8k, sets the output common mode
xsu sl vb ss vss sg13_lv_nmos w=54u l=2u ng=12 ; half the gm quad at x = 0
xsl sl va ss vss sg13_lv_nmos w=54u l=2u ng=12
xrs ss vss vss rppd w=6u l=1.6u b=0 ; 80 ohm
xsf sl nb vss vss sg13_lv_nmos w=6u l=2u ng=3 ; three nb units, the follower current with margin for copy errors

* x = 0 levels, the input centre and the centre less 10u * 12.8k
xrbp inp vb vss rppd w=1u l=49.55u b=0
xrbn inn vb vss rppd w=1u l=49.55u b=0
xrap1 inp ap1 vss rppd w=1u l=9.69u b=0
xrap2 ap1 ap2 vss rppd w=1u l=9.69u b=0
xrap3 ap2 ap3 vss rppd w=1u l=9.69u b=0
xrap4 ap3 ap4 vss rppd w=1u l=9.69u b=0
xrap5 ap4 va vss rppd w=1u l=9.69u b=0
xran1 inn an1 vss rppd w=1u l=9.69u b=0
xran2 an1 an2 vss rppd w=1u l=9.69u b=0
xran3 an2 an3 vss rppd w=1u l=9.69u b=0
xran4 an3 an4 vss rppd w=1u l=9.69u b=0
xran5 an4 va vss rppd w=1u l=9.69u b=0
xsa va nb vss vss sg13_lv_nmos w=4u l=2u ng=2 ; two nb units, 10 uA in each 12.8k

* cascode gates, a pb unit through a cascode finger on an rppd
xbc vgc pb vdd vdd sg13_lv_pmos w=6u l=2u
xdc vgc vgc sc vss sg13_lv_nmos w=4.5u l=0.5u ; cascode finger, quad drains near 10u * 46k
xrgc sc vss vss rppd w=1u l=178.79u b=0

* gm replica, 1/12, on the live inputs, and a 1/24 replica at x = 0 for the load
* the diode's noise is common to both outputs, so a small replica under a 6:1 mirror costs no differential noise
xr1 dr inp  sr vss sg13_lv_nmos w=4.5u l=2u ; one gm finger per device
xr2 dr inn  sr vss sg13_lv_nmos w=4.5u l=2u
xr3 dr inps sr vss sg13_lv_nmos w=4.5u l=2u
xr4 dr inns sr vss sg13_lv_nmos w=4.5u l=2u
xrr sr vss vss rppd w=1u l=1.6u b=0 ; 480 ohm, the gm quad's over 12
xq1 dr vb sq vss sg13_lv_nmos w=4.5u l=2u ; one finger on each x = 0 level
xq3 dr va sq vss sg13_lv_nmos w=4.5u l=2u
xrq sq vss vss rppd w=0.5u l=1.6u b=0
xcr pr vgc dr vss sg13_lv_nmos w=36u l=0.5u ng=8 ; holds the replica drains at the quad's

* pmos sources, 6 x the diode a side
xpd pr pr pd pd sg13_lv_pmos w=72u l=2u ng=6
xrpd pd vdd vss rppd w=0.5u l=3.37u b=0 ; 1.9k, the outputs' degeneration at a sixth of their width
xpp outp pr pp pp sg13_lv_pmos w=432u l=2u ng=36
xrpp pp vdd vss rppd w=3u l=3.37u b=0
xpn outn pr pn pn sg13_lv_pmos w=432u l=2u ng=36
xrpn pn vdd vss rppd w=3u l=3.37u b=0

* dac current, two pb units a side
xdp outp pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xdn outn pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2

.ends vga1
