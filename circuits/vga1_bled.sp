.subckt vga1_bled vdd vss inp inn outp outn bgp bgm bpm nb pb cmo cmg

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

* string sinks, 10u(1+x) - ib copied onto four-finger sinks
* a unit sink on bgp needs 0.38 V and leaves saturation at x = +0.555, so it feeds a local mirror
xsgr cgr bgp sgr vss sg13_lv_nmos w=2u l=2u ; degenerated unit, 10u(1+x)
xrsgr sgr vss vss rppd w=1u l=19.19u b=0 ; 5k
xpgr cgr cgr vdd vdd sg13_lv_pmos w=6u l=2u
xpgo gdi cgr vdd vdd sg13_lv_pmos w=6u l=2u
xgq1 gdi nb gq1 vss sg13_lv_nmos w=2u l=2u ; fourteen stacked nb units, ib near 0.7 uA
xgq2 gq1 nb gq2 vss sg13_lv_nmos w=2u l=2u
xgq3 gq2 nb gq3 vss sg13_lv_nmos w=2u l=2u
xgq4 gq3 nb gq4 vss sg13_lv_nmos w=2u l=2u
xgq5 gq4 nb gq5 vss sg13_lv_nmos w=2u l=2u
xgq6 gq5 nb gq6 vss sg13_lv_nmos w=2u l=2u
xgq7 gq6 nb gq7 vss sg13_lv_nmos w=2u l=2u
xgq8 gq7 nb gq8 vss sg13_lv_nmos w=2u l=2u
xgq9 gq8 nb gq9 vss sg13_lv_nmos w=2u l=2u
xgq10 gq9 nb gq10 vss sg13_lv_nmos w=2u l=2u
xgq11 gq10 nb gq11 vss sg13_lv_nmos w=2u l=2u
xgq12 gq11 nb gq12 vss sg13_lv_nmos w=2u l=2u
xgq13 gq12 nb gq13 vss sg13_lv_nmos w=2u l=2u
xgq14 gq13 nb vss vss sg13_lv_nmos w=2u l=2u
xngd gdi gdi vss vss sg13_lv_nmos w=8u l=2u ng=4
xsgp inps gdi vss vss sg13_lv_nmos w=8u l=2u ng=4
xsgn inns gdi vss vss sg13_lv_nmos w=8u l=2u ng=4
xcgp inp inps cap_cmim w=116u l=116u ; 20 pF, holds the lower gates to the input at 2 MHz
xcgn inn inns cap_cmim w=116u l=116u

* gm quad
xg1 dgn inp  sg vss sg13_lv_nmos w=54u l=2u ng=12 ; 4.5u fingers as in the dac replica
xg2 dgp inn  sg vss sg13_lv_nmos w=54u l=2u ng=12
xg3 dgp inps sg vss sg13_lv_nmos w=54u l=2u ng=12
xg4 dgn inns sg vss sg13_lv_nmos w=54u l=2u ng=12
xrg sg vss vss rppd w=12u l=1.6u b=0 ; 40 ohm, the replica's over 12
xcgp1 outp vgc dgp vss sg13_lv_nmos w=30u l=1u ng=6 ; six bias fingers at the margin current
xcgn1 outn vgc dgn vss sg13_lv_nmos w=30u l=1u ng=6

* bleed into the gm drains, six units a side on the replica's diode
xbbp dgp pr tbp vdd sg13_lv_pmos w=288u l=0.5u ng=6
xtbp tbp vss vdd vdd sg13_lv_pmos w=36u l=1u ng=6 ; triode, its drop follows mobility as the quad's current does
xbbn dgn pr tbn vdd sg13_lv_pmos w=288u l=0.5u ng=6
xtbn tbn vss vdd vdd sg13_lv_pmos w=36u l=1u ng=6

* gm replica, one finger per device on the live gates
xr1 dr inp  sr vss sg13_lv_nmos w=4.5u l=2u
xr2 dr inn  sr vss sg13_lv_nmos w=4.5u l=2u
xr3 dr inps sr vss sg13_lv_nmos w=4.5u l=2u
xr4 dr inns sr vss sg13_lv_nmos w=4.5u l=2u
xrr sr vss vss rppd w=1u l=1.6u b=0 ; 480 ohm, the quad's density
xcr dd vgc dr vss sg13_lv_nmos w=30u l=1u ng=6 ; holds the replica drains at the quad's

* replica diode, its gate 0.42 V below its drain so that the replica cascode keeps its headroom
xpd dd pr td vdd sg13_lv_pmos w=48u l=0.5u
xtd td vss vdd vdd sg13_lv_pmos w=6u l=1u
xps dd pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2 ; two pb units, one for the shift and one that leaves six units a side in the cascodes
xrd1 dd rd1 vss rppd w=1u l=23u b=0 ; seven 6k units
xrd2 rd1 rd2 vss rppd w=1u l=23u b=0
xrd3 rd2 rd3 vss rppd w=1u l=23u b=0
xrd4 rd3 rd4 vss rppd w=1u l=23u b=0
xrd5 rd4 rd5 vss rppd w=1u l=23u b=0
xrd6 rd5 rd6 vss rppd w=1u l=23u b=0
xrd7 rd6 pr vss rppd w=1u l=23u b=0
xsd pr nb vss vss sg13_lv_nmos w=2u l=2u
xcdd dd pr cap_cmim w=26u l=26u ; 1 pF, the bleed gates follow the replica at twice the tone frequency

* cascode gate and common-mode reference
* the gm drains sit at the input centre less a quad vt plus 20u * 10.24k
xfv vdd vb sf vss sg13_lv_nmos w=45u l=2u ng=10 ; the vcm replica's density
xsv sf nb vss vss sg13_lv_nmos w=6u l=2u ng=3
xrb1 sb rb1 vss rppd w=1u l=9.69u b=0
xrb2 rb1 rb2 vss rppd w=1u l=9.69u b=0
xrb3 rb2 rb3 vss rppd w=1u l=9.69u b=0
xrb4 rb3 sf vss rppd w=1u l=9.69u b=0
xbc vgc pb vdd vdd sg13_lv_pmos w=6u l=2u
xdc vgc vgc sb vss sg13_lv_nmos w=5u l=1u ; one cascode finger at a sixth of the margin
xcvg vgc vss cap_cmim w=26u l=26u
xbr ref pb vdd vdd sg13_lv_pmos w=6u l=2u
xrw1 ref rw1 vss rppd w=1u l=9.69u b=0 ; ten units, cascode vdsat, swing and half the window
xrw2 rw1 rw2 vss rppd w=1u l=9.69u b=0
xrw3 rw2 rw3 vss rppd w=1u l=9.69u b=0
xrw4 rw3 rw4 vss rppd w=1u l=9.69u b=0
xrw5 rw4 rw5 vss rppd w=1u l=9.69u b=0
xrw6 rw5 rw6 vss rppd w=1u l=9.69u b=0
xrw7 rw6 rw7 vss rppd w=1u l=9.69u b=0
xrw8 rw7 rw8 vss rppd w=1u l=9.69u b=0
xrw9 rw8 rw9 vss rppd w=1u l=9.69u b=0
xrw10 rw9 sb vss rppd w=1u l=9.69u b=0

* input centre
xrbp inp vb vss rppd w=1u l=49.55u b=0
xrbn inn vb vss rppd w=1u l=49.55u b=0

* load strings, 2 vbl = (10u(1-x) - ib) * 12.8k, tapped one unit below the top
* three more units below the lower load gates set the load's common source
xslp opt bpm vdd vdd sg13_lv_pmos w=6u l=2u ; bpm unit feeds the string
xsln ont bpm vdd vdd sg13_lv_pmos w=6u l=2u
xrlp1 opt outp vss rppd w=1u l=9.69u b=0
xrlp2 outp lp2 vss rppd w=1u l=9.69u b=0
xrlp3 lp2 lp3 vss rppd w=1u l=9.69u b=0
xrlp4 lp3 lp4 vss rppd w=1u l=9.69u b=0
xrlp5 lp4 opb vss rppd w=1u l=9.69u b=0
xrlp6 opb lp6 vss rppd w=1u l=9.69u b=0
xrlp7 lp6 lp7 vss rppd w=1u l=9.69u b=0
xrlp8 lp7 lpb vss rppd w=1u l=9.69u b=0
xrln1 ont outn vss rppd w=1u l=9.69u b=0
xrln2 outn ln2 vss rppd w=1u l=9.69u b=0
xrln3 ln2 ln3 vss rppd w=1u l=9.69u b=0
xrln4 ln3 ln4 vss rppd w=1u l=9.69u b=0
xrln5 ln4 onb vss rppd w=1u l=9.69u b=0
xrln6 onb ln6 vss rppd w=1u l=9.69u b=0
xrln7 ln6 ln7 vss rppd w=1u l=9.69u b=0
xrln8 ln7 lnb vss rppd w=1u l=9.69u b=0
xklp lpb bgm klp vss sg13_lv_nmos w=2u l=2u ; degenerated bgm unit
xkln lnb bgm kln vss sg13_lv_nmos w=2u l=2u
xrklp klp vss vss rppd w=1u l=19.19u b=0
xrkln kln vss vss rppd w=1u l=19.19u b=0
xblp1 vdd pb blp1 vdd sg13_lv_pmos w=6u l=2u ; six stacked pb units, ib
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
xclbp opt opb cap_cmim w=116u l=116u ; 20 pF, holds the load gates together at 2 MHz
xclbn ont onb cap_cmim w=116u l=116u

* load quad
xl1 dlp opt  sl vss sg13_lv_nmos w=36u l=2u ng=8
xl2 dlp onb  sl vss sg13_lv_nmos w=36u l=2u ng=8
xl3 dln ont  sl vss sg13_lv_nmos w=36u l=2u ng=8
xl4 dln opb  sl vss sg13_lv_nmos w=36u l=2u ng=8
xclp outp vgl dlp vss sg13_lv_nmos w=30u l=1u ng=6
xcln outn vgl dln vss sg13_lv_nmos w=30u l=1u ng=6

* load cascode gate, the upper load gates less a load vt plus 10u * 10.24k
* the follower runs at 1 uA a finger, the vcm replica's density, so its vgs is near vt
xfl1 vdd opt ql vss sg13_lv_nmos w=22.5u l=2u ng=5
xfl2 vdd ont ql vss sg13_lv_nmos w=22.5u l=2u ng=5
xsql ql nb vss vss sg13_lv_nmos w=4u l=2u ng=2
xrq1 sbl rq1 vss rppd w=1u l=9.69u b=0
xrq2 rq1 rq2 vss rppd w=1u l=9.69u b=0
xrq3 rq2 rq3 vss rppd w=1u l=9.69u b=0
xrq4 rq3 ql vss rppd w=1u l=9.69u b=0
xbcl vgl pb vdd vdd sg13_lv_pmos w=6u l=2u
xdcl vgl vgl sbl vss sg13_lv_nmos w=5u l=1u ; one load cascode finger
xcvl vgl vss cap_cmim w=26u l=26u

* load common source, a flipped follower on the string ends
* the lower load devices run 0.6 * 2 vbl above the follower's overdrive, which keeps them on at minimum gain
xff1 ff lpb sl vss sg13_lv_nmos w=18u l=2u ng=4
xff2 ff lnb sl vss sg13_lv_nmos w=18u l=2u ng=4
xbf ff pb vdd vdd sg13_lv_pmos w=6u l=2u
xsl sl ff vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ; takes the whole load current at a low drain

* load bleed, the load's current less a margin, from a replica of one load finger per device
xbl dlp plr tlp vdd sg13_lv_pmos w=288u l=0.5u ng=6
xtl tlp vss vdd vdd sg13_lv_pmos w=36u l=1u ng=6
xbk dln plr tln vdd sg13_lv_pmos w=288u l=0.5u ng=6
xtk tln vss vdd vdd sg13_lv_pmos w=36u l=1u ng=6
xlr1 dlr opt sl vss sg13_lv_nmos w=4.5u l=2u
xlr2 dlr onb sl vss sg13_lv_nmos w=4.5u l=2u
xlr3 dlr ont sl vss sg13_lv_nmos w=4.5u l=2u
xlr4 dlr opb sl vss sg13_lv_nmos w=4.5u l=2u
xclr ddl vgl dlr vss sg13_lv_nmos w=10u l=1u ng=2
xpl ddl plr tl vdd sg13_lv_pmos w=96u l=0.5u ng=2 ; two units against six a side leave a quarter of the load current in the cascodes
xtl2 tl vss vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xpsl ddl pb vdd vdd sg13_lv_pmos w=6u l=2u ; one pb unit for the shift
xrl1 ddl rl1 vss rppd w=1u l=23u b=0
xrl2 rl1 rl2 vss rppd w=1u l=23u b=0
xrl3 rl2 rl3 vss rppd w=1u l=23u b=0
xrl4 rl3 rl4 vss rppd w=1u l=23u b=0
xrl5 rl4 rl5 vss rppd w=1u l=23u b=0
xrl6 rl5 rl6 vss rppd w=1u l=23u b=0
xrl7 rl6 plr vss rppd w=1u l=23u b=0
xsdl plr nb vss vss sg13_lv_nmos w=2u l=2u
xcdl ddl plr cap_cmim w=26u l=26u

* common-mode loop on the output sources
xet te nb vss vss sg13_lv_nmos w=2u l=2u
xe1 ea outp te vss sg13_lv_nmos w=1u l=4u
xe2 ea outn te vss sg13_lv_nmos w=1u l=4u
xe3 cmo ref te vss sg13_lv_nmos w=1u l=4u
xe4 cmo ref te vss sg13_lv_nmos w=1u l=4u
xel1 ea ea vdd vdd sg13_lv_pmos w=6u l=2u
xel2 cmo ea vdd vdd sg13_lv_pmos w=6u l=2u
xcpg cz vdd cap_cmim w=104u l=104u ; 16 pF, dominant pole of the loop
xrz1 cmo rz1 vss rppd w=1u l=9.69u b=0 ; 5.12k, a zero near 2 MHz for the margin at cold
xrz2 rz1 cz vss rppd w=1u l=9.69u b=0
xpp outp cmg pp vdd sg13_lv_pmos w=96u l=2u ng=16
xrpp pp vdd vss rppd w=4u l=3.37u b=0
xpn outn cmg pn vdd sg13_lv_pmos w=96u l=2u ng=16
xrpn pn vdd vss rppd w=4u l=3.37u b=0

* dac current, two pb units a side
xdp outp pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xdn outn pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2

.ends vga1_bled
